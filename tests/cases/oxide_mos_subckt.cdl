* crenel test case (tests/test_oxide.py): an empty subcircuit named sg13_lv_nmos (line 6) would take the place of the kit's device and hide MN1; bad input.
.SUBCKT oxide_mos_subckt pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
XMN1 out pad vss iovss sg13_lv_nmos w=1u l=0.13u
.ENDS oxide_mos_subckt
.SUBCKT sg13_lv_nmos d g s b
.ENDS sg13_lv_nmos
