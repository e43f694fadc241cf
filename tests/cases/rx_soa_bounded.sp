* Test case for tests/test_rx.py: a crenel_rx whose one thin-oxide NMOS has its drain on vdd, its gate at
* half of vdd and its source and body on iovss, so the largest voltage across it is vdd (drain to source).
* The thin-oxide devices are stand-ins of 1 Gohm a terminal; the bench reads only node voltages.
.subckt sg13_lv_nmos d g s b
Rd d s 1g
Rg g s 1g
Rb b s 1g
.ends sg13_lv_nmos

.subckt crenel_rx padp padn p2c_p p2c_n ib vcm iovdd iovss vdd vss
Rtp padp vcm 50
Rtn vcm padn 50
Rh1 vdd half 10k
Rh2 half iovss 10k
XM1 vdd half iovss iovss sg13_lv_nmos
Rp vdd p2c_p 1k
Rn vdd p2c_n 1k
Rib ib iovss 10k
.ends crenel_rx

.subckt crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
Irx iovdd ib_rx 100u
.ends crenel_ibias
