* runstats_sweep: crenel_term100's differential resistance over a long current sweep
.param vsup={vdd}

Xdut inp inn vcm iovdd iovss vdd vss crenel_term100

Viovdd iovdd 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0
Vcm vcm 0 dc 1.2
Ip 0 ip dc 0
Vsense ip inp dc 0
Bn inn 0 i=i(Vsense)

.control
set num_threads=1
dc Ip 3.5m 0.1m -0.02u
let rdiff = (v(inp)[0] - v(inn)[0]) / i(Vsense)[0]
echo "rdiff_ohm = $&rdiff"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
