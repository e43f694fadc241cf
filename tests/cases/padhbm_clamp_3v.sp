* padhbm stand-in for crenel_clamp33: a stiff 3 V clamp
.subckt crenel_clamp33 iovdd iovss vdd vss
Vclamp iovdd iovss 3
.ends crenel_clamp33
