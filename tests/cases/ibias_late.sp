* Test case for tests/test_ibias.py: an ideal crenel_ibias whose outputs reach 100 uA at 10.5 us and 2.5 us into the run (the DC point has them on).
.subckt crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
Brx iovdd ib_rx i = 100u * ((time > 10.5u) + (time == 0) > 0)
Btx iovdd ib_tx i = 100u * ((time > 2.5u) + (time == 0) > 0)
Bcore iovdd ib_core i = 100u * ((time > 10.5u) + (time == 0) > 0)
.ends crenel_ibias
