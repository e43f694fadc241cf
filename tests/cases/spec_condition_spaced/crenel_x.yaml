# Test case: a condition whose value holds a space (line 8); `crenel spec` must fail naming line 8.
cell: crenel_x
short: x
about: a ring cell
supplies: {vdd: 1.2, iovdd: 3.3}
conditions:
  x_dc:
    vcm: [1.2, vddio - 0.3]
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
width_goal: no kit cell
