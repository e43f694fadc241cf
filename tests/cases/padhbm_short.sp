* padhbm case: a near-short from pad to iovss
.subckt padhbm_short iovdd iovss vdd vss pad
R1 pad iovss 1m
XD1 iovss pad dantenna l=1u w=1u
XM1 iovss pad iovss iovss sg13_hv_nmos l=0.45u w=1u
.ends padhbm_short
