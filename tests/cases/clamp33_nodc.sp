* Test case for tests/test_clamp33.py: a crenel_clamp33 with no operating point at vddio, 10 ohm below 1.5 V and 1/0 A above it (at time 0 only, so the transient runs).
.subckt crenel_clamp33 iovdd iovss vdd vss
Bclamp iovdd iovss i = (time == 0) && (v(iovdd, iovss) > 1.5) ? 1 / (v(iovdd, iovss) - v(iovdd, iovss)) : v(iovdd, iovss) / 10
Bgate gate iovss v = 0
.ends crenel_clamp33
