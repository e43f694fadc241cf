* Test case for tests/test_clamp33.py: an ideal crenel_clamp33 that is a 3 ohm resistor from iovdd to iovss, its gate held at iovss.
.subckt crenel_clamp33 iovdd iovss vdd vss
Rclamp iovdd iovss 3
Vgate gate iovss dc 0
.ends crenel_clamp33
