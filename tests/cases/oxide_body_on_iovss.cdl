* crenel test case (tests/test_oxide.py): a primary dantenna from the pad to iovss, and a thin-oxide NMOS with its body on iovss and its source on vss; passes, since the search stops at the supplies.
.SUBCKT oxide_body_on_iovss pad in out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MN1 out in vss iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ENDS oxide_body_on_iovss
