* Test case for tests/test_term100.py: an ideal crenel_term100, p leg 40 ohm (inp to vcm), n leg 60 ohm (vcm to inn).
.subckt crenel_term100 inp inn vcm iovdd iovss vdd vss
Rp inp vcm 40
Rn vcm inn 60
.ends crenel_term100
