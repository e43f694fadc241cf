netlist case: a deck whose title, control block and sources are read as a deck's
.include cells.spice
V1 vdd 0 DC 1.2
xdut in out vdd 0 buffer
Rload out 0 {rload}
.control
let v = 3
run
.endc
.end
