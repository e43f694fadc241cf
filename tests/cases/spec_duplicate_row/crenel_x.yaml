# Test case: two figures named r_ohm make the row x_r_ohm twice; `crenel spec` must fail naming line 12.
cell: crenel_x
short: x
about: a spec that names one figure twice
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
  - name: r_ohm
    bench: x_ac
    unit: ohm
    about: the same resistance from another bench
    binding: {min: 85, max: 115}
width_goal: no kit cell
