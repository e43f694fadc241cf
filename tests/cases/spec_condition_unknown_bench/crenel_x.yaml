# Test case: conditions of a bench that no figure uses (line 9); `crenel spec` must fail naming line 9.
cell: crenel_x
short: x
about: a ring cell
supplies: {vdd: 1.2, iovdd: 3.3}
conditions:
  x_dc: {idiff: 1m}
  x_ac:
    freq: 1g
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
width_goal: no kit cell
