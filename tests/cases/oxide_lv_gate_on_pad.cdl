* crenel test case (tests/test_oxide.py): a thin-oxide input inverter whose gates sit on the pad itself; MN1 and MP1 miss.
.SUBCKT oxide_lv_gate_on_pad pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MN1 out pad vss iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP1 out pad vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ENDS oxide_lv_gate_on_pad
