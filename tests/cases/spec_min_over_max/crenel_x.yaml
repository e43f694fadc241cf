# Test case: a binding range with min 115 over max 85 (line 11); `crenel spec` must fail naming line 11.
cell: crenel_x
short: x
about: a spec whose binding range is upside down
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 115, max: 85}
width_goal: no kit cell
