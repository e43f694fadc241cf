* crenel test case (tests/test_oxide.py): a thick-oxide input stage on the pad and thin-oxide logic behind it that no pad net reaches; passes.
.SUBCKT oxide_lv_unreached pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MN1 mid pad vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MP1 mid pad vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
MN2 out mid vss iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ENDS oxide_lv_unreached
