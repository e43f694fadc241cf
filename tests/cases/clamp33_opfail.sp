* Test case for tests/test_clamp33.py: a crenel_clamp33 whose current has no value (the square root of -1) at an operating point with iovdd above 1.5 V.
.subckt crenel_clamp33 iovdd iovss vdd vss
Bclamp iovdd iovss i = (time == 0) && (v(iovdd, iovss) > 1.5) ? sqrt(-1) : v(iovdd, iovss) / 10
Bgate gate iovss v = 0
.ends crenel_clamp33
