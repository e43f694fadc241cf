* netlist case: the first subcircuit has no .ends, so the second starts inside it
.subckt first a b
R1 a b 1k
.subckt second a b
R1 a b 1k
.ends second
