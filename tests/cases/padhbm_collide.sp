* padhbm case: two nets that read the same once brackets are replaced
.subckt padhbm_collide iovdd iovss vdd vss pad
XD1 iovss pad dantenna l=1u w=1u
XM1 n[0] pad iovss iovss sg13_hv_nmos l=0.45u w=1u
XM2 n_0_ pad iovss iovss sg13_hv_nmos l=0.45u w=1u
.ends padhbm_collide
