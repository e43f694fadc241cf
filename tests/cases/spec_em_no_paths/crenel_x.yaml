# Test case: an em_ratio figure with no rated path (the spec, line 2); `crenel spec` must fail naming line 2.
cell: crenel_x
short: x
about: a ring cell
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: em_ratio
    bench: x_check_em
    unit: ratio
    about: current density over the process value
    binding: {max: 1.0}
width_goal: no kit cell
