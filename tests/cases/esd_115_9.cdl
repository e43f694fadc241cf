* check-esd case: padn towards iovdd has two 1.2 x 27.775 um dpantennas, 115.9 um, just below the kit's 116 um
.SUBCKT esd_115_9 padp padn core iovdd iovss vdd vss
RTP iovss sub ptap1 A=20p P=40u R=16.3
RTN iovdd nwd ntap1 A=20p P=40u R=16.3
DNP sub padp dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP padp nwd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DNN sub padn dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPN padn nwd dpantenna w=1.2u l=27.775u a=33.33p p=57.95u m=2
RSP padp core sub rppd w=1u l=2u b=0 m=1
MIN vss core vss sub sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ENDS esd_115_9
