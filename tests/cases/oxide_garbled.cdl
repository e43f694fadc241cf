* crenel test case (tests/test_oxide.py): a MOS line whose width is given with no value; line 5 is bad input.
.SUBCKT oxide_garbled pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MP1 out pad iovdd iovdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
MN1 out pad iovss iovss sg13_hv_nmos w= l=0.45u ng=1 m=1
.ENDS oxide_garbled
