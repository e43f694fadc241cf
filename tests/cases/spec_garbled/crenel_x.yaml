# Test case: garbled YAML, a second ': ' inside the value on line 4; `crenel spec` must fail naming line 4.
cell: crenel_x
short: x
about: a termination: of sorts
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
width_goal: no kit cell
