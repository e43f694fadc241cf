# Test case: the second figure (line 12) lacks `bench`; `crenel spec` must fail naming line 12.
cell: crenel_x
short: x
about: a spec with a figure that names no bench
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
  - name: ratio
    unit: ratio
    about: a ratio
    binding: {min: 0.98, max: 1.02}
width_goal: no kit cell
