* clamp33_esd: a 2 kV HBM zap into iovdd, iovss grounded
* The source is 100 pF at 2 kV through 1.5 kohm and 7.5 uH (a step of 2 kV in
* series with the uncharged 100 pF), so the current rises in about 10 ns to
* about 1.2 A.  vclamp_v is the peak rail voltage.
.param vsup={vdd}

Xdut iovdd iovss vdd vss crenel_clamp33

Vzap zap 0 dc 0 pwl(0 0 1n 2k)
Chbm zap hbm1 100p
Rhbm hbm1 hbm2 1.5k
Lhbm hbm2 iovdd 7.5u
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0

.control
set num_threads=1
tran 1n 2u 0 2n
* a transient cut short prints no figures
let tend = 0
let tend = time[length(time) - 1]
if tend < 2u
  echo "error: the transient stopped at $&tend s, short of 2 us"
  quit 1
end

let peak = vecmax(v(iovdd))
echo "vclamp_v = $&peak"
.endc
.end
