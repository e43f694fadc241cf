* bench_conditions_unused: idiff never used, vddio - 1.0 written out
.param vsup={vdd}
Xdut inp inn vcm iovdd iovss vdd vss crenel_term100
Vcm vcm 0 dc {vcm}
Ip 0 inp dc 1m
Bx x 0 v = {vddio - 1.0}
.end
