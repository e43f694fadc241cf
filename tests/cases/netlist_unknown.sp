* netlist case: an instance of a subcircuit that no file defines
.subckt caller a b
X1 a b nothere
.ends caller
