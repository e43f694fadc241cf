* Test case for tests/test_ibias.py: an ideal crenel_ibias, outputs 100, 90 and 80 uA, 30 uA from iovdd and 2 uA from vdd while en is high, 0.5 and 0.05 uA with en low.
.subckt crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
Benable on 0 v = v(en) > 0.5
Rload on 0 1meg
Brx iovdd ib_rx i = 100u * v(on)
Btx iovdd ib_tx i = 90u * v(on)
Bcore iovdd ib_core i = 80u * v(on)
Bown iovdd iovss i = 30u * v(on) + 0.5u * (1 - v(on))
Bcore_own vdd vss i = 2u * v(on) + 0.05u * (1 - v(on))
.ends crenel_ibias
