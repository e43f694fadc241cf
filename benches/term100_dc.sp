* term100_dc: differential resistance and leg ratio of crenel_term100
* A 3.5 mA differential current (an LVDS driver's) flows into inp and out of
* inn while vcm is held at 1.2 V; the rails sit at the corner's supplies.
*   rdiff_ohm = (v(inp) - v(inn)) / 3.5 mA          (both legs in series)
*   leg_ratio = (v(inp) - v(vcm)) / (v(vcm) - v(inn))  (p leg over n leg)
.param vsup={vdd}
.param idiff=3.5m

Xdut inp inn vcm iovdd iovss vdd vss crenel_term100

Viovdd iovdd 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0
Vcm vcm 0 dc 1.2
Ip 0 inp dc {idiff}
In inn 0 dc {idiff}

.control
set num_threads=1
op
let rdiff = (v(inp) - v(inn)) / 3.5e-3
let ratio = (v(inp) - v(vcm)) / (v(vcm) - v(inn))
echo "rdiff_ohm = $&rdiff"
echo "leg_ratio = $&ratio"
.endc
.end
