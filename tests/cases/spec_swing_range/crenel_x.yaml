# Test case: a swing range from 900 down to 500 mV (line 6); `crenel spec` must fail naming line 6.
cell: crenel_x
short: x
about: a spec whose nominal swing range is upside down
supplies: {vdd: 1.2, iovdd: 3.3}
swing_mv: {min: 900, max: 500}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
width_goal: no kit cell
