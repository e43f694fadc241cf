* crenel test case (tests/test_oxide.py): thin-oxide devices with a drain and a source, not a gate, on the pad; MN1 and MP1 miss, MN2 is thick.
.SUBCKT oxide_lv_drain_source pad en iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
MN1 pad en vss iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP1 vdd en pad vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MN2 pad en iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ENDS oxide_lv_drain_source
