* Test case for tests/test_clamp33.py: an ideal crenel_clamp33 that never turns on, 1.1 Mohm of leakage from iovdd to iovss, its gate held at iovss.
.subckt crenel_clamp33 iovdd iovss vdd vss
Rleak iovdd iovss 1.1meg
Vgate gate iovss dc 0
.ends crenel_clamp33
