# Test case: a config that takes no spec rows (line 5); `crenel spec` must fail naming line 5.
cell: crenel_x
short: x
about: a spec sent to a configuration that does not exist
config: crenel_io
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
width_goal: no kit cell
