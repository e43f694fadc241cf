* crenel_ibias: V/R current reference on iovdd, three 100 uA outputs (CDL, written by hand)
.SUBCKT crenel_ibias ib_rx ib_tx ib_core en iovdd iovss vdd vss
* en level shifter: inverter on vdd, latch on iovdd
MIP enb en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
MIN enb en iovss iovss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
ML1 enhb en iovss iovss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
ML2 enh enb iovss iovss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MLP1 enhb enh iovdd iovdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1
MLP2 enh enhb iovdd iovdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1
* PTAT core
MPA xa pg iovdd iovdd sg13_hv_pmos w=2u l=2u ng=1 m=1
MPB pg pg iovdd iovdd sg13_hv_pmos w=2u l=2u ng=1 m=1
MNA xa xa va iovss sg13_hv_nmos w=10u l=1u ng=1 m=1
MNB pg xa vbt iovss sg13_hv_nmos w=10u l=1u ng=1 m=1
Q1 iovss iovss va pnpMPA a=1.4p p=5.4u ac=7.524p pc=11.16u m=1
Q2 iovss iovss vb pnpMPA a=1.4p p=5.4u ac=7.524p pc=11.16u m=8
R0 vbt vb iovss rppd w=0.5u l=16u b=0 m=1
* CTAT branch
MPC pgc pgc iovdd iovdd sg13_hv_pmos w=2u l=2u ng=1 m=1
MNC pgc xa vc iovss sg13_hv_nmos w=10u l=1u ng=1 m=1
R1 vc iovss iovss rppd w=0.5u l=120u b=0 m=1
* enable
ME1 pg enh iovdd iovdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
ME3 pgc enh iovdd iovdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
ME2 xa enhb iovss iovss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
* start-up
MSP st enhb iovdd iovdd sg13_hv_pmos w=0.3u l=40u ng=1 m=1
MSD st enhb iovss iovss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPS sd pg iovdd iovdd sg13_hv_pmos w=0.4u l=2u ng=1 m=1
MND sd sd iovss iovss sg13_hv_nmos w=1u l=1u ng=1 m=1
MSN st sd iovss iovss sg13_hv_nmos w=3u l=1u ng=1 m=1
MSK pg st xa iovss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
* outputs: PTAT and CTAT halves
MO1 ib_rx pg iovdd iovdd sg13_hv_pmos w=10u l=2u ng=5 m=1
MO2 ib_tx pg iovdd iovdd sg13_hv_pmos w=10u l=2u ng=5 m=1
MO3 ib_core pg iovdd iovdd sg13_hv_pmos w=10u l=2u ng=5 m=1
MC1 ib_rx pgc iovdd iovdd sg13_hv_pmos w=10u l=2u ng=5 m=1
MC2 ib_tx pgc iovdd iovdd sg13_hv_pmos w=10u l=2u ng=5 m=1
MC3 ib_core pgc iovdd iovdd sg13_hv_pmos w=10u l=2u ng=5 m=1
.ENDS crenel_ibias
