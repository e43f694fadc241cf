* Test case for tests/test_clamp33.py: crenel_clamp33 as clamp33_off.sp, closed until 0.5 us, open from 0.501 to 1.5 us, closed again from 1.501 to 2.0 us.
.subckt crenel_clamp33 iovdd iovss vdd vss
Von on iovss pwl(0 1 0.5u 1 0.501u 0 1.5u 0 1.501u 1 2u 1 2.001u 0)
Bclamp iovdd iovss i = v(iovdd, iovss) * v(on, iovss) / 10
Bgate gate iovss v = v(iovdd, iovss) * v(on, iovss)
.ends crenel_clamp33
