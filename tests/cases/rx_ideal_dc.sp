* Test case for tests/test_rx.py: a crenel_rx whose termination legs are 40 and 60 ohm, and a crenel_ibias
* that sources 100 uA.
.subckt crenel_rx padp padn p2c_p p2c_n ib vcm iovdd iovss vdd vss
Rtp padp vcm 40
Rtn vcm padn 60
Rp vdd p2c_p 1k
Rn vdd p2c_n 1k
Rib ib iovss 10k
.ends crenel_rx

.subckt crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
Irx iovdd ib_rx 100u
.ends crenel_ibias
