* clamp33_ramp: iovdd rises 0 to vddio in ramp through ramp_r, then holds
* ramp_ma is the peak supply current on the way up, and leak_ua the supply
* current at the settled operating point.  gate_crossings counts the gate's
* crossings of half the rail once the rail has reached half of vddio, and one
* more when the gate is already above half the rail then (a clamp latched on).
.param vsup={vdd}

Xdut iovdd iovss vdd vss crenel_clamp33

Vramp src 0 dc {vddio} pwl(0 0 {ramp} {vddio})
Rsrc src iovdd {ramp_r}
Vref ref 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0

.control
set num_threads=1
tran 50n 15u 0 100n
* a transient cut short prints no figures
let tend = 0
let tend = time[length(time) - 1]
if tend < 15u
  echo "error: the transient stopped at $&tend s, short of 15 us"
  quit 1
end

let isupply = -i(vramp)
let peak = vecmax(isupply) * 1e3
echo "ramp_ma = $&peak"

let n = length(time)
let armed = v(iovdd) ge 0.5 * v(ref)
let high = (v(xdut.gate) gt 0.5 * v(iovdd)) * armed
let flips = abs(high[1,n-1] - high[0,n-2])
let crossings = mean(flips) * (n - 1)
echo "gate_crossings = $&crossings"

op
let leak = -i(vramp) * 1e6
echo "leak_ua = $&leak"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
