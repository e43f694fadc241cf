# Test case: a ring cell's spec without width_goal (mapping from line 2); `crenel spec` must fail naming line 2.
cell: crenel_x
short: x
about: a ring cell that names no kit cell for its width
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
