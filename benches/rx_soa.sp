* rx_soa: DC states of crenel_rx for the thin oxide
* en drives crenel_ibias's enable at the corner's vdd level whether or not the
* core supply is up; core_on = 0 holds vdd at 0 V while iovdd is up. The pads
* sit at in_vcm +- in_swing/4, kept within 0 and vddio. The bench writes
* every node voltage to rx_soa.dat and crenel lv-oxide reads them.
.param vsup={vdd}
.param core={core_on}
.param enable={en}
.param swing={in_swing}
.param mid={in_vcm}
.param vcore={core * vsup}
.param ven={enable * vsup}
.param padp_v={min(max(mid + swing / 4, 0), vddio)}
.param padn_v={min(max(mid - swing / 4, 0), vddio)}

Xdut padp padn p2c_p p2c_n ib vcm iovdd iovss vdd vss crenel_rx
Xbias ib ib_tx ib_core en iovdd iovss vdd vss crenel_ibias

Viovdd iovdd 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vcore}
Vvss vss 0 dc 0
Ven en 0 dc {ven}
Vtx ib_tx 0 dc {vsup}
Vcore ib_core 0 dc {vsup}
Vp padp 0 dc {padp_v}
Vn padn 0 dc {padn_v}

.control
set num_threads=1
* At ngspice's default gmin (1e-12) the extracted receiver's operating point
* failed at slow, 27 C, both supplies and the bias on, pads at vddio (the
* kit's dantenna); 1e-15 converges there, and the typ figure at the same
* state is unchanged in its fifth digit.
option gmin=1e-15
op
print all > rx_soa.dat
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
