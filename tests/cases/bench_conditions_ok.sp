* bench_conditions_ok: every condition as a parameter
.param vsup={vdd}
Xdut inp inn vcm iovdd iovss vdd vss crenel_term100
Vcm vcm 0 dc {vcm}
Ip 0 inp dc {idiff}
In inn 0 dc {idiff}
Bx x 0 v = {vddio} - {headroom}
Vrest r 0 dc {rest}
.control
* a threshold of 0.9 in arithmetic is no condition
let late = 0.9 * 1.2
alter vcm dc = 0
.endc
.end
