# Test case: kit_comparison with neither figures nor width (line 14); `crenel spec` must fail there.
cell: crenel_x
short: x
about: a ring cell
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
width_goal: narrower than a kit cell
kit_comparison:
  cell: sg13g2_IOPadIOVdd
  report: reports/kit-x.md
