* check-esd case: a subcircuit with no .ENDS
.SUBCKT esd_no_ends padp iovdd iovss
DNP sub padp dantenna w=1.26u l=27.78u a=35.0028p p=58.08u m=3
