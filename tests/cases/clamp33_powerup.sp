* Test case for tests/test_clamp33.py: an ideal crenel_clamp33 that draws 2 mA while iovdd is below 1.9 V (to none at 2.0 V), its gate rising to the rail once iovdd passes 2.5 V.
.subckt crenel_clamp33 iovdd iovss vdd vss
Bclamp iovdd iovss i = 2m * min(1, max(0, (2.0 - v(iovdd, iovss)) / 0.1))
Bgate gate iovss v = v(iovdd, iovss) * (v(iovdd, iovss) > 2.5)
.ends crenel_clamp33
