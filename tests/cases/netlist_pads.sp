* netlist case: what the pad-net search passes and where it stops
.subckt pads pad iovdd iovss vdd vss
* primary diodes, their far sides tied to the supplies
DN sub pad dantenna w=1u l=1u
DP pad nw dpantenna w=1u l=1u
RTS iovss sub ptap1 A=1p P=4u
RTN iovdd nw ntap1 A=1p P=4u
* secondary rppd, then a diode to a net that no tie holds
RS pad g sub rppd w=1u l=2u
DF far g dantenna w=1u l=1u
* a well tied to the diode's far net is the same net
RTF far well ptap1 A=1p P=4u
* not passed: a capacitor and a MOS channel
C1 g capped 1p
M1 drain g vss sub sg13_hv_nmos w=1u l=0.45u
.ends pads
