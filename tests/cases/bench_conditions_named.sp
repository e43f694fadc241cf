* bench_conditions_named: in_vcm takes the values 1.5 and vddio; the supply is {vddio}
.param vsup={vdd}
Viovdd iovdd 0 dc {vddio}
Vp padp 0 dc {in_vcm}
.end
