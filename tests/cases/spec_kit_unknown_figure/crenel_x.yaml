# Test case: kit_comparison names v_pad, which is no figure of the spec (line 16); `crenel spec` must fail there.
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
  figures: {r_ohm: r_ohm, v_pad: v_pad}
