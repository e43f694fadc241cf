# Test case: a row cell's kit_comparison with a width in the ring (line 16); `crenel spec` must fail there.
cell: crenel_x
short: x
about: a row cell
config: crenel_core
supplies: {vdd: 1.2}
figures:
  - name: delay_rise_ps
    bench: x_tran
    unit: ps
    about: a delay
    binding: {max: 150}
kit_comparison:
  cell: sg13g2_inv_1
  report: reports/kit-x.md
  width: width_um
