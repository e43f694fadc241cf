# Test case: kit_comparison's report outside the project (line 9); `crenel spec` must fail there.
cell: crenel_x
short: x
about: a ring cell with no figures
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: narrower than a kit cell
kit_comparison:
  cell: sg13g2_IOPadIOVdd
  report: /tmp/kit-x.md
  width: width_um
