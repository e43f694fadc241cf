* crenel test case (tests/test_oxide.py): a thin-oxide gate on the kit's sg13g2_IOPadIn bond pad, found through the pad's own pin; MN1 misses on pin.
.SUBCKT oxide_in_kit_pad p2c out iovdd iovss vdd vss
XPAD vss vdd iovss iovdd p2c pin sg13g2_IOPadIn
MN1 out pin vss iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS oxide_in_kit_pad
