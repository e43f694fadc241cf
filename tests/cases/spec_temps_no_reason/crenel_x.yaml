# Test case: a figure with temps and no reason (line 7); `crenel spec` must fail naming line 7.
cell: crenel_x
short: x
about: a spec that narrows a figure's temperatures without saying why
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
    temps: [27]
width_goal: no kit cell
