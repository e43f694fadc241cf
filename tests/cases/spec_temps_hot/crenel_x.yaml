# Test case: temps naming 150 C, which is no binding temperature (line 12); `crenel spec` must fail naming line 12.
cell: crenel_x
short: x
about: a spec that asks for a binding row at 150 C
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance
    binding: {min: 85, max: 115}
    temps: [27, 150]
    reason: a made-up reason for a test
width_goal: no kit cell
