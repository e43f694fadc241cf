* clamp33_trigger: iovdd steps 0 to vddio in step_rise from step_r, 4 us
* ton_us runs from the edge to the last time the clamp's current is at or above
* 10% of its peak (the run's length when it never falls).  gate_crossings counts
* the gate's crossings of half the rail once the rail has reached half of vddio.
.param vsup={vdd}

Xdut iovdd iovss vdd vss crenel_clamp33

Vstep src 0 dc 0 pwl(0 0 {step_rise} {vddio})
Rsrc src iovdd {step_r}
Vref ref 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0

.control
set num_threads=1
tran 2n 4u 0 10n
* a transient cut short prints no figures
let tend = 0
let tend = time[length(time) - 1]
if tend < 4u
  echo "error: the transient stopped at $&tend s, short of 4 us"
  quit 1
end

let iclamp = -i(vstep)
let ipeak = vecmax(iclamp)
let ton = vecmax(time * (iclamp ge 0.1 * ipeak)) * 1e6
echo "ton_us = $&ton"

let n = length(time)
let high = v(xdut.gate) gt 0.5 * v(iovdd)
let armed = v(iovdd) ge 0.5 * v(ref)
let flips = abs(high[1,n-1] - high[0,n-2]) * armed[0,n-2]
let crossings = mean(flips) * (n - 1)
echo "gate_crossings = $&crossings"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
