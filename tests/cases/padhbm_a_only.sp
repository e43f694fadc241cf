* padhbm case: a diode with a and no p
.subckt padhbm_a_only iovdd iovss vdd vss pad p2c
XDPAD iovss pad dantenna w=1.26u l=27.78u a=35.0028p
XMN p2c pad vss vss sg13_hv_nmos l=0.45u w=1u
.ends padhbm_a_only
