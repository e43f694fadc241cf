* term100_dc: differential resistance and leg ratio of crenel_term100
* idiff flows into inp and out of inn while vcm is held; the rails sit at the
* corner's supplies.
*   rdiff_ohm = (v(inp) - v(inn)) / idiff              (both legs in series)
*   leg_ratio = (v(inp) - v(vcm)) / (v(vcm) - v(inn))  (p leg over n leg)
.param vsup={vdd}

Xdut inp inn vcm iovdd iovss vdd vss crenel_term100

Viovdd iovdd 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0
Vcm vcm 0 dc {vcm}
Ip 0 feed dc {idiff}
Vmeas feed inp dc 0
In inn 0 dc {idiff}

.control
set num_threads=1
op
let rdiff = (v(inp) - v(inn)) / i(vmeas)
let ratio = (v(inp) - v(vcm)) / (v(vcm) - v(inn))
echo "rdiff_ohm = $&rdiff"
echo "leg_ratio = $&ratio"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
