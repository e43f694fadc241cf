# Test case: rated paths with no em_ratio figure to judge them (line 7); `crenel spec` must fail naming line 7.
cell: crenel_x
short: x
about: a ring cell
supplies: {vdd: 1.2, iovdd: 3.3}
paths:
  - {pin: inp, rated_ma: 4.5}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
width_goal: no kit cell
