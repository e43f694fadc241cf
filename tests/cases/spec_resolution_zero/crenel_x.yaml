# Test case: a resolution of 0 (line 11); `crenel spec` must fail naming line 11.
cell: crenel_x
short: x
about: a spec whose figure is given to no step at all
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: i_ua
    bench: x_dc
    unit: uA
    about: a current
    resolution: 0
    binding: {max: 1}
width_goal: no kit cell
