* check-esd case: padp's dantenna sits on pw, which no tie joins to iovss, and its dpantenna's cathode is tied by a ptap1 to iovss
.SUBCKT esd_wrong_rail padp padn core iovdd iovss vdd vss
RTP iovss sub ptap1 A=20p P=40u R=16.3
RTN iovdd nwd ntap1 A=20p P=40u R=16.3
DNP pw padp dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP padp sub dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DNN sub padn dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPN padn nwd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
RSP padp core sub rppd w=1u l=2u b=0 m=1
MIN vss core vss sub sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ENDS esd_wrong_rail
