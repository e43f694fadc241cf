* padhbm case: no antenna diode on a pad net, one on iovdd
.subckt padhbm_nodiode iovdd iovss vdd vss pad
R1 pad iovdd 3
XD1 iovss iovdd dantenna l=1u w=1u
XM1 iovss pad iovss iovss sg13_hv_nmos l=0.45u w=1u
.ends padhbm_nodiode
