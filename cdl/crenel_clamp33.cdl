* crenel_clamp33: RC-triggered iovdd-iovss rail clamp (CDL, written by hand)
.SUBCKT crenel_clamp33 iovdd iovss vdd vss
* trigger: R0 is the 32 drawn rppd legs of 54.4 um in series, merged as LVS
* merges them; MCAP is an HV NMOS used as the capacitor to iovss
R0 iovdd trig iovss rppd w=0.5u l=1740.8u b=0 m=1
MCAP iovss trig iovss iovss sg13_hv_nmos w=20u l=10u ng=1 m=1
* inverter chain on iovdd
MP1 n1 trig iovdd iovdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
MN1 n1 trig iovss iovss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MP2 n2 n1 iovdd iovdd sg13_hv_pmos w=16u l=0.45u ng=2 m=1
MN2 n2 n1 iovss iovss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
MP3 gate n2 iovdd iovdd sg13_hv_pmos w=96u l=0.45u ng=12 m=1
MN3 gate n2 iovss iovss sg13_hv_nmos w=0.3u l=3u ng=1 m=1
* clamp
MCL iovdd gate iovss iovss sg13_hv_nmos w=2016u l=0.45u ng=24 m=1
.ENDS crenel_clamp33
