* ibias_en: start-up of crenel_ibias from an en edge, both supplies settled
* en rises 0 to vdd in 10 ns at 1 us; startup_en_us runs from en crossing
* 90% of vdd to the last time each output is below 90% of its settled (DC)
* value, and is the run's length from there when it never gets there.
.param vsup={vdd}

Xdut ib_rx ib_tx ib_core en iovdd iovss vdd vss crenel_ibias

Viovdd iovdd 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0
Ven en 0 dc {vsup} pwl(0 0 1u 0 1.01u {vsup})
Vmrx ib_rx 0 dc {vout}
Vmtx ib_tx 0 dc {vout}
Vmcore ib_core 0 dc {vout}

.control
set num_threads=1
* settled values, kept as variables across the plots
op
let ven = v(en)
let irx = i(vmrx)
let itx = i(vmtx)
let icore = i(vmcore)
set ven = $&ven
set irx = $&irx
set itx = $&itx
set icore = $&icore
tran 2n 4u
let ton = vecmax(time * (v(en) lt 0.9 * $ven))
let tout = vecmax(time * (i(vmrx) lt 0.9 * $irx))
let delay = (tout - ton) * 1e6
let delay = delay * (delay gt 0) + 0
echo "startup_en_us = $&delay"
let tout = vecmax(time * (i(vmtx) lt 0.9 * $itx))
let delay = (tout - ton) * 1e6
let delay = delay * (delay gt 0) + 0
echo "startup_en_us = $&delay"
let tout = vecmax(time * (i(vmcore) lt 0.9 * $icore))
let delay = (tout - ton) * 1e6
let delay = delay * (delay gt 0) + 0
echo "startup_en_us = $&delay"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
