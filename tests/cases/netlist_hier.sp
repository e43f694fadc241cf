* netlist case: two levels of subcircuits, continuation lines, an R with a value, a tie and a deck-style title is not read
.subckt inner a b
+ c
M1 a b c c sg13_lv_nmos w=1u
+ l=0.13u
R1 a
+ b 1k
.ends inner
.subckt outer p q iovss
X1 p q mid inner
X2 mid q iovss inner
RT iovss mid2 ptap1 A=1p P=4u
C1 mid2 q 1f
.ends outer
