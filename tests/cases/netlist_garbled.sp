* netlist case: an element line with a parameter and no value
.subckt garbled a b
R1 a b rppd w=1u l=
.ends garbled
