* check-esd case: one 58.08 um primary diode a pad and direction; the large diodes behind the secondary rppd on core are not primary
.SUBCKT esd_secondary padp padn core iovdd iovss vdd vss
RTP iovss sub ptap1 A=20p P=40u R=16.3
RTN iovdd nwd ntap1 A=20p P=40u R=16.3
DNP sub padp dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=1
DPP padp nwd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=1
DNN sub padn dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=1
DPN padn nwd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=1
RSP padp core sub rppd w=1u l=2u b=0 m=1
MIN vss core vss sub sg13_hv_nmos w=1u l=0.45u ng=1 m=1
DSN sub core dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=10
DSP core nwd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=10
.ENDS esd_secondary
