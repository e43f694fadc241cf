* padhbm case: primary diodes, and secondary ones behind an rppd
.subckt padhbm_secprot iovdd iovss pad core
XR pad core sub! rppd l=2u w=1u
XDN iovss core dantenna l=3.1u w=0.64u
XDP core iovdd dpantenna l=0.64u w=4.98u m=2
.ends padhbm_secprot

.subckt padhbm_secondary iovdd iovss vdd vss pad p2c
XDPAD iovss pad dantenna l=1.26u w=27.78u
XDVDD pad iovdd dpantenna l=1.26u w=27.78u
Xsec iovdd iovss pad padres padhbm_secprot
XMN p2c padres vss vss sg13_hv_nmos l=0.45u w=1u
XDOUT vss p2c dantenna l=1u w=1u
.ends padhbm_secondary
