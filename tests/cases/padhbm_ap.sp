* padhbm case: primary diodes sized by a and p (crenel's CDL gives both with w and l), a tie, and one
* diode whose a and p disagree with its w and l, so that the test can tell which sized it
.subckt padhbm_ap iovdd iovss vdd vss pad p2c
XRT iovss sub ptap1 a=20p p=60u r=3.06
XDPAD sub pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
XDVDD pad iovdd dpantenna w=1u l=1u a=2p p=6u m=1
XMN p2c pad vss sub sg13_hv_nmos l=0.45u w=1u
.ends padhbm_ap
