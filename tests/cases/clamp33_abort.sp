* Test case for tests/test_clamp33.py: a crenel_clamp33 whose current has no value (the square root of -1) from 1 us on, so every transient stops there.
.subckt crenel_clamp33 iovdd iovss vdd vss
Bclamp iovdd iovss i = time > 1u ? sqrt(-1) : v(iovdd, iovss) / 10
Bgate gate iovss v = v(iovdd, iovss)
.ends crenel_clamp33
