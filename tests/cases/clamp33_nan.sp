* Test case for tests/test_clamp33.py: a crenel_clamp33 whose current never has a value (the square root of -1), so no transient starts.
.subckt crenel_clamp33 iovdd iovss vdd vss
Bclamp iovdd iovss i = sqrt(-1)
Bgate gate iovss v = 0
.ends crenel_clamp33
