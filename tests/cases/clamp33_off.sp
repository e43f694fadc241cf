* Test case for tests/test_clamp33.py: an ideal crenel_clamp33, 10 ohm from iovdd to iovss that opens from 0.8 to 0.801 us, its gate at the rail while closed.
.subckt crenel_clamp33 iovdd iovss vdd vss
Von on iovss pwl(0 1 0.8u 1 0.801u 0)
Bclamp iovdd iovss i = v(iovdd, iovss) * v(on, iovss) / 10
Bgate gate iovss v = v(iovdd, iovss) * v(on, iovss)
.ends crenel_clamp33
