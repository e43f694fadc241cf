* crenel test case (tests/test_oxide.py): an M element that names the kit's rppd; line 4 is bad input.
.SUBCKT oxide_m_not_mos pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MR1 pad out iovss rppd w=1u l=2u b=0 m=1
.ENDS oxide_m_not_mos
