* Test case for tests/test_clamp33.py: crenel_clamp33 as clamp33_off.sp opening at 0.85 us, its gate switched by a 5 MHz square (low from 100 ns, high from 200 ns, and so on) while closed.
.subckt crenel_clamp33 iovdd iovss vdd vss
Von on iovss pwl(0 1 0.85u 1 0.851u 0)
Vsquare square iovss pulse(1 0 100n 1n 1n 99n 200n)
Bclamp iovdd iovss i = v(iovdd, iovss) * v(on, iovss) / 10
Bgate gate iovss v = v(iovdd, iovss) * v(on, iovss) * v(square, iovss)
.ends crenel_clamp33
