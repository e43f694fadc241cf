* crenel test case (tests/test_oxide.py): a MOS with a model that is not one of the kit's; line 4 is bad input.
.SUBCKT oxide_not_kit_mos pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MN1 out pad vss iovss nmos w=1u l=0.13u ng=1 m=1
.ENDS oxide_not_kit_mos
