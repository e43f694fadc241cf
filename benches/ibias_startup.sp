* ibias_startup: start-up of crenel_ibias on an iovdd ramp of 10 us, en high
* startup_us runs from iovdd crossing 90% of vddio to the last time each
* output is below 90% of its settled (DC) value; 0 when the output is there
* first, and the run's length when it never gets there.
.param vsup={vdd}

Xdut ib_rx ib_tx ib_core en iovdd iovss vdd vss crenel_ibias

Viovdd iovdd 0 dc {vddio} pwl(0 0 {ramp} {vddio})
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0
Ven en 0 dc {vsup}
Vmrx ib_rx 0 dc {vout}
Vmtx ib_tx 0 dc {vout}
Vmcore ib_core 0 dc {vout}

.control
set num_threads=1
op
* settled values, kept as variables across the plots
let vset = v(iovdd)
let irx = i(vmrx)
let itx = i(vmtx)
let icore = i(vmcore)
set vset = $&vset
set irx = $&irx
set itx = $&itx
set icore = $&icore
tran 10n 20u
let tsup = vecmax(time * (v(iovdd) lt 0.9 * $vset))
let tout = vecmax(time * (i(vmrx) lt 0.9 * $irx))
let delay = (tout - tsup) * 1e6
let delay = delay * (delay gt 0) + 0
echo "startup_us = $&delay"
let tout = vecmax(time * (i(vmtx) lt 0.9 * $itx))
let delay = (tout - tsup) * 1e6
let delay = delay * (delay gt 0) + 0
echo "startup_us = $&delay"
let tout = vecmax(time * (i(vmcore) lt 0.9 * $icore))
let delay = (tout - tsup) * 1e6
let delay = delay * (delay gt 0) + 0
echo "startup_us = $&delay"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
