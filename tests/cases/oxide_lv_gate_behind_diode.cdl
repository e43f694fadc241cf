* crenel test case (tests/test_oxide.py): a dantenna from the pad to a net that is no rail, and a thin-oxide gate on that net; MN1 misses on float.
.SUBCKT oxide_lv_gate_behind_diode pad out iovdd iovss vdd vss
DPP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DX float pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=1
MN1 out float vss iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS oxide_lv_gate_behind_diode
