* clamp33_esd: an HBM zap into iovdd, iovss grounded
* The source is hbm_c charged to hbm_v, through hbm_r and hbm_l (a step of
* hbm_v in series with the uncharged hbm_c), so the current rises in about
* 10 ns to about 1.2 A.  vclamp_v is the peak rail voltage.
.param vsup={vdd}

Xdut iovdd iovss vdd vss crenel_clamp33

Vzap zap 0 dc 0 pwl(0 0 1n {hbm_v})
Chbm zap hbm1 {hbm_c}
Rhbm hbm1 hbm2 {hbm_r}
Lhbm hbm2 iovdd {hbm_l}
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
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
