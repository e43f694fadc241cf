* crenel test case (tests/test_oxide.py): a guard subcircuit ties its well to the kit's global substrate sub!, which is iovss, and a dantenna joins the pad to that well; MN1's source on the well passes.
.SUBCKT oxide_nested_guard pad well
RT well sub! ptap1 A=2p P=6u
DNP well pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
.ENDS oxide_nested_guard
.SUBCKT oxide_nested_substrate pad in out iovdd iovss vdd vss
XG pad pwell oxide_nested_guard
MN1 out in pwell iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS oxide_nested_substrate
