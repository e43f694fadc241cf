* rx_dc: differential termination of crenel_rx
* idiff flows into padp and out of padn while the centre tap vcm is held at
* the input common mode; the cell is biased from crenel_ibias.
*   rterm_ohm = (v(padp) - v(padn)) / idiff
.param vsup={vdd}

Xdut padp padn p2c_p p2c_n ib vcm iovdd iovss vdd vss crenel_rx
Xbias ib ib_tx ib_core en iovdd iovss vdd vss crenel_ibias

Viovdd iovdd 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0
Ven en 0 dc {vsup}
Vtx ib_tx 0 dc {vsup}
Vcore ib_core 0 dc {vsup}
Vcm vcm 0 dc {in_vcm}
Ip 0 feed dc {idiff}
Vmeas feed padp dc 0
In padn 0 dc {idiff}

.control
set num_threads=1
op
let rterm = (v(padp) - v(padn)) / i(vmeas)
echo "rterm_ohm = $&rterm"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
