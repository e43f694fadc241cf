* padhbm case: an ideal pad, 3 ohm to iovdd
.subckt padhbm_ideal iovdd iovss vdd vss pad
R1 pad iovdd 3
XD1 iovss pad dantenna l=1u w=1u
XM1 iovss pad iovss iovss sg13_hv_nmos l=0.45u w=1u
.ends padhbm_ideal
