* Test case for tests/test_term100.py: an ideal crenel_term100, p leg 60 ohm (inp to vcm), n leg 40 ohm (vcm to inn).
.subckt crenel_term100 inp inn vcm iovdd iovss vdd vss
Rp inp vcm 60
Rn vcm inn 40
.ends crenel_term100
