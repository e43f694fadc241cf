# Test case: stretch max 115.01 just past binding max 115 (line 12); `crenel spec` must fail naming line 12.
cell: crenel_x
short: x
about: a spec whose stretch range is looser than its binding one
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
    stretch: {min: 90, max: 115.01}
width_goal: no kit cell
