* check-esd case: a diode line whose l has no value
.SUBCKT esd_garbled padp padn core iovdd iovss vdd vss
RTP iovss sub ptap1 A=20p P=40u R=16.3
RTN iovdd nwd ntap1 A=20p P=40u R=16.3
DNP sub padp dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP padp nwd dpantenna w=1.26u l= a=35.0028p p=58.08u m=3
DNN sub padn dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPN padn nwd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
.ENDS esd_garbled
