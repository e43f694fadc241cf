* netlist case: the file ends inside a subcircuit
.subckt open a b
R1 a b 1k
