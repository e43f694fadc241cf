* runstats_cpu: a long dc sweep of a divider, then the run's CPU time
V1 a 0 dc 0
R1 a b 1k
R2 b 0 1k

.control
set num_threads=1
dc V1 1 0 -4u
let vb = v(b)[0]
echo "vb = $&vb"
shell sh benches/cpu_time.sh
.endc
.end
