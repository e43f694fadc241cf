* crenel test case (tests/test_oxide.py): a ptap1 that ties sub to iovss, a dantenna from the pad to sub, and a thin-oxide NMOS with its source on sub; passes.
.SUBCKT oxide_tie_supply pad in out iovdd iovss vdd vss
RT iovss sub ptap1 A=2p P=6u
DNP sub pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MN1 out in sub sub sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS oxide_tie_supply
