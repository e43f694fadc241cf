* Test case for tests/test_ibias.py: an ideal crenel_ibias that is on at the DC point and never starts in a transient.
.subckt crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
Brx iovdd ib_rx i = 100u * (time == 0)
Btx iovdd ib_tx i = 100u * (time == 0)
Bcore iovdd ib_core i = 100u * (time == 0)
.ends crenel_ibias
