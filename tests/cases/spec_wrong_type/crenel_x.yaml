# Test case: a min that is text, not a number (line 12); `crenel spec` must fail naming line 12.
cell: crenel_x
short: x
about: a spec whose min is not a number
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding:
      min: eighty-five
      max: 115
width_goal: no kit cell
