* crenel_term100: 100 ohm differential termination with a centre tap (CDL, written by hand).
* Two rppd legs of w = 10.5 um, l = 1.73 um (about 50 ohm each at res_typ), over
* substrate tied to iovss by one ptap1.  The rails iovdd, vdd and vss pass
* through the slice and touch no device here.  The legs are R elements with
* the kit's model name and the tie a ptap1 device, as the kit's KLayout LVS
* reads them; signoff's LVS reads the same lines (it takes ptap1 as a wire).
.SUBCKT crenel_term100 inp inn vcm iovdd iovss vdd vss
RP inp vcm sub rppd w=10.5u l=1.73u b=0 m=1
RN vcm inn sub rppd w=10.5u l=1.73u b=0 m=1
RT iovss sub ptap1 A=2p P=6u
.ENDS crenel_term100
