* padhbm case: the ideal pad with two gates on it
.subckt padhbm_two_mos iovdd iovss vdd vss pad
R1 pad iovdd 3
XD1 iovss pad dantenna l=1u w=1u
XM1 iovdd pad iovdd iovdd sg13_hv_nmos l=0.45u w=1u
XM2 iovss pad iovss iovss sg13_hv_nmos l=0.45u w=1u
.ends padhbm_two_mos
