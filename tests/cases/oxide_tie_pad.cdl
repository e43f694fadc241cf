* crenel test case (tests/test_oxide.py): an ntap1 that ties the pad to a well net that is no supply, and a thin-oxide gate on that well net; MP1 misses on well.
.SUBCKT oxide_tie_pad pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
RTW pad well ntap1 A=4p P=20u
MP1 out well vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ENDS oxide_tie_pad
