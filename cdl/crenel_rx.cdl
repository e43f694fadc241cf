* crenel_rx: differential receiver pad (CDL, written by hand)
.SUBCKT crenel_rx padp padn p2c_p p2c_n ib vcm iovdd iovss vdd vss
* Ties, with their drawn Activ (perimeter over both edges of a ring). Each
* carries the kit's simulation resistance for that size (xschem's ptap1 and
* ntap1 formula), because the kit's ngspice tie is 262.8 ohm whatever its size.
* primary diodes' rings, each pad's NWells its own
RTPP iovss sub ptap1 A=31.328p P=156.64u R=5.21
RTPN iovss sub ptap1 A=31.328p P=156.64u R=5.21
RTNP iovdd nwdp ntap1 A=31.568p P=157.84u R=5.17
RTNN iovdd nwdn ntap1 A=31.568p P=157.84u R=5.17
* secondary diodes' rings
RTGSP iovss sub ptap1 A=10.432p P=52.16u R=15.7
RTGSN iovss sub ptap1 A=10.432p P=52.16u R=15.7
RTNSP iovdd nwsp ntap1 A=12.336p P=61.68u R=13.2
RTNSN iovdd nwsn ntap1 A=12.336p P=61.68u R=13.2
* the NMOS pair's ring, the PMOS pair's ring in its own NWell, the loads' NWell
* tie, the CML stage's substrate tie
RTGN iovss sub ptap1 A=14.0832p P=78.24u R=10.6
RTSP sp nwp ntap1 A=12.9312p P=71.84u R=11.6
RTNL iovdd nwl ntap1 A=17.28p P=96.72u R=8.6
RTCL iovss sub ptap1 A=7.92p P=44.72u R=18.6
* the tail's isolation box: the hole's ring and the NWell ring over nBuLay
RTW ts tw ptap1 A=12.12p P=80.8u R=10.5
RTB iovdd nbl ntap1 A=14.916p P=99.44u R=8.57

* primary diodes: three 1.26 x 27.78 um stripes a pad and direction
DNP sub padp dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP padp nwdp dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DNN sub padn dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPN padn nwdn dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3

* termination, centre tap on vcm
RTMP padp vcm sub rppd w=10.5u l=1.73u b=0 m=1
RTMN vcm padn sub rppd w=10.5u l=1.73u b=0 m=1

* secondary protection
RSP padp gp sub rppd w=1u l=2u b=0 m=1
RSN padn gn sub rppd w=1u l=2u b=0 m=1
DSNP sub gp dantenna w=0.64u l=3.1u a=1.984p p=7.48u m=4
DSPP gp nwsp dpantenna w=4.98u l=0.64u a=3.1872p p=11.24u m=4
DSNN sub gn dantenna w=0.64u l=3.1u a=1.984p p=7.48u m=4
DSPN gn nwsn dpantenna w=4.98u l=0.64u a=3.1872p p=11.24u m=4

* bias: ib_rx into a mirror in the isolated p-well tw (nBuLay box nbl),
* degenerated on RDEG; MB2 feeds the CML stage's tail
MB0 ib ib ts tw sg13_hv_nmos w=4u l=1u ng=1 m=1
MNT sn ib ts tw sg13_hv_nmos w=16u l=1u ng=4 m=1
MB2 db2 ib ts tw sg13_hv_nmos w=4u l=1u ng=1 m=1
RDEG ts iovss sub rppd w=4u l=6u b=0 m=1
MPR db2 db2 iovdd nwl sg13_hv_pmos w=4u l=1u ng=1 m=1
MPR2 dtl db2 iovdd nwl sg13_hv_pmos w=4u l=1u ng=1 m=1
MTD dtl dtl iovss sub sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* NMOS pair, and the switch that takes the tail while the pads are below vref
MN1 dn1 gp sn sub sg13_hv_nmos w=20u l=0.45u ng=4 m=1
MN2 dn2 gn sn sub sg13_hv_nmos w=20u l=0.45u ng=4 m=1
MSW dsw vref sn sub sg13_hv_nmos w=20u l=0.45u ng=4 m=1
RV1 iovdd vref sub rppd w=0.5u l=40u b=0 m=1
RV2 vref iovss sub rppd w=0.5u l=60u b=0 m=1

* PMOS tail, fed through the switch, and the PMOS pair
MPD dsw dsw iovdd nwl sg13_hv_pmos w=20u l=0.5u ng=4 m=1
MPT sp dsw iovdd nwl sg13_hv_pmos w=20u l=0.5u ng=4 m=1
MP1 sb gp sp nwp sg13_hv_pmos w=24u l=0.4u ng=6 m=1
MP2 sa gn sp nwp sg13_hv_pmos w=24u l=0.4u ng=6 m=1

* NMOS pair's loads on iovdd, mirrored into the summing nodes
MLD1 dn1 dn1 iovdd nwl sg13_hv_pmos w=24u l=0.4u ng=6 m=1
MLM1 sa dn1 iovdd nwl sg13_hv_pmos w=24u l=0.4u ng=6 m=1
MLD2 dn2 dn2 iovdd nwl sg13_hv_pmos w=24u l=0.4u ng=6 m=1
MLM2 sb dn2 iovdd nwl sg13_hv_pmos w=24u l=0.4u ng=6 m=1

* summing nodes: degenerated thin-oxide diodes
MSA sa sa ra sub sg13_lv_nmos w=4u l=0.2u ng=2 m=1
RDA ra iovss sub rppd w=1u l=5u b=0 m=1
MSB sb sb rb sub sg13_lv_nmos w=4u l=0.2u ng=2 m=1
RDB rb iovss sub rppd w=1u l=5u b=0 m=1

* CML stage on vdd
MOA p2c_n sa x sub sg13_lv_nmos w=12u l=0.13u ng=3 m=1
MOB p2c_p sb x sub sg13_lv_nmos w=12u l=0.13u ng=3 m=1
MT2 x dtl iovss sub sg13_lv_nmos w=8u l=0.5u ng=2 m=1
RCP vdd p2c_p sub rppd w=1u l=3.2u b=0 m=1
RCN vdd p2c_n sub rppd w=1u l=3.2u b=0 m=1
.ENDS crenel_rx
