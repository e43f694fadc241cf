* Test case for tests/test_clamp33.py: a crenel_clamp33 with no inner node gate, 10 ohm from iovdd to iovss.
.subckt crenel_clamp33 iovdd iovss vdd vss
Rclamp iovdd iovss 10
.ends crenel_clamp33
