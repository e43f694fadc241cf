* crenel test case (tests/test_oxide.py): the kit's input path with a thin-oxide first stage behind the secondary rppd; MN1 misses on core, MP1 is thick.
.SUBCKT oxide_lv_gate_behind_rppd pad out iovdd iovss vdd vss
DNP iovss pad dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
DPP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
RS pad core sub rppd w=1u l=2u b=0 m=1
RT iovss sub ptap1 A=2p P=6u
DSN iovss core dantenna w=0.64u l=3.1u a=1.984p p=7.48u m=1
DSP core iovdd dpantenna w=4.98u l=0.64u a=3.1872p p=11.24u m=1
MN1 out core vss iovss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP1 out core iovdd iovdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ENDS oxide_lv_gate_behind_rppd
