* Test case for tests/test_link.py: a crenel_rx like link_rx_ideal.sp whose outputs rise 500 ps and fall 200 ps after the pads cross (a skew of 300 ps, so its eye is 1 - 300 ps / UI), with 1.5 mA from iovdd and 0.5 mA + 0.1 mA * the delayed comparator (+-1) from vdd, and a crenel_ibias that sources 100 uA.
* The comparator is linear across the input's 50 ps edge and clips at the input's settled 100 mV, so its
* output's corners are the edge's own breakpoints and a crossing interpolated on the output is exact.
.subckt crenel_rx padp padn p2c_p p2c_n ib vcm iovdd iovss vdd vss
Bcmp cmp 0 v = max(-1, min(1, (v(padp) - v(padn)) / 100m))
Trise cmp 0 rise 0 z0=50 td=500p
Rrise rise 0 50
Tfall cmp 0 fall 0 z0=50 td=200p
Rfall fall 0 50
Blate late 0 v = min(v(rise), v(fall))
Bp p2c_p vss v = v(vdd, vss) - 0.2 + 0.2 * v(late)
Bn p2c_n vss v = v(vdd, vss) - 0.2 - 0.2 * v(late)
Rib ib iovss 10k
Rvcm vcm iovss 1meg
Biovdd iovdd iovss i = 1.5m
Bvdd vdd vss i = 0.5m + 0.1m * v(late)
.ends crenel_rx

.subckt crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
Irx iovdd ib_rx 100u
.ends crenel_ibias
