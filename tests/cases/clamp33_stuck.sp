* Test case for tests/test_clamp33.py: an ideal crenel_clamp33 that is on from the start and never turns off, 10 ohm from iovdd to iovss, its gate at the rail.
.subckt crenel_clamp33 iovdd iovss vdd vss
Rclamp iovdd iovss 10
Bgate gate iovss v = v(iovdd, iovss)
.ends crenel_clamp33
