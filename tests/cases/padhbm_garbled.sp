* padhbm case: an R line with no value
.subckt padhbm_garbled iovdd iovss vdd vss pad
XD1 iovss pad dantenna l=1u w=1u
R1 pad iovdd three
XM1 iovss pad iovss iovss sg13_hv_nmos l=0.45u w=1u
.ends padhbm_garbled
