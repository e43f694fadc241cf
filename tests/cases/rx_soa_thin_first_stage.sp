* Test case for tests/test_rx.py: a crenel_rx whose first stage is a resistor pair on iovdd with a tail
* of 100 uA, and a thin-oxide NMOS of the next stage with its gate on a first-stage output (a planted
* fault). With en low the tail carries nothing, the output sits at iovdd, and its gate to source is
* iovdd (3.3 V); with en high, iovdd less 10k times 50 uA.
.subckt sg13_lv_nmos d g s b
Rd d s 1g
Rg g s 1g
Rb b s 1g
.ends sg13_lv_nmos

.subckt crenel_rx padp padn p2c_p p2c_n ib vcm iovdd iovss vdd vss
Rtp padp vcm 50
Rtn vcm padn 50
Rl1 iovdd o1 10k
Rl2 iovdd o2 10k
Btail o1 iovss i = 50u * v(on)
Btail2 o2 iovss i = 50u * v(on)
Bon on 0 v = v(ib, iovss) > 0.5 ? 1 : 0
Rib ib iovss 10k
XM1 p2c_n o1 iovss iovss sg13_lv_nmos
Rp vdd p2c_p 1k
Rn vdd p2c_n 1k
.ends crenel_rx

.subckt crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
Birx iovdd ib_rx i = 100u * (v(en, vss) > 0.5 ? 1 : 0)
.ends crenel_ibias
