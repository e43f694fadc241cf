* bench_conditions_literal: vcm written as its value on a second source
.param vsup={vdd}
Xdut inp inn vcm iovdd iovss vdd vss crenel_term100
Vcm vcm 0 dc {vcm}
Vcm2 vcm2 0 dc 1.2
Ip 0 inp dc {idiff}
In inn 0 dc {idiff}
Bx x 0 v = {vddio} - {headroom}
.control
alter vcm dc = 3.5m
.endc
.end
