* crenel test case (tests/test_oxide.py): a thin-oxide NMOS in an isolated p-well that a ptap1 ties to the pad, gate and source on core nets; its oxide sees the pad voltage.
.SUBCKT oxide_lv_body_on_pad pad in out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
RTW pad pw ptap1 A=4p P=20u
MN1 out in vss pw sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS oxide_lv_body_on_pad
