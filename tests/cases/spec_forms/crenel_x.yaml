# Test case: a ring cell with every figure form; `crenel spec` must write its rows as tests/test_spec.py expects.
cell: crenel_x
short: x
about: a ring cell
supplies: {vdd: 1.2, iovdd: 3.3}
swing_mv: {min: 500, max: 900}
target_rate_gbps: 1.25
paths:
  - {pin: inp, terminal: R1.1, rated_ma: 2.5}
  - {pin: inn, rated_ma: 2.5}
conditions:
  x_dc:
    idiff: 1m
    vcm: [1.2, vddio-0.3]
  x_hbm: {hbm_v: 2k, rail_r: 1}
figures:
  - name: r_ohm
    bench: x_dc
    unit: ohm
    about: a resistance at every corner and temperature
    binding: {min: 85, max: 115}
    stretch: {min: 90, max: 110}
    note: a datasheet note, which no limits row carries
    resolution: 0.5
  - name: rate_gbps
    bench: x_rate
    unit: Gb/s
    about: a rate searched at typ only
    binding: {min: 1.25}
    stretch: {min: 2.5}
    corners: [typ]
    reason: a search at typ only
  - name: v_pad
    bench: x_hbm
    unit: V
    about: a pad voltage whose binding limit comes from a run not made yet
    binding: {max_from: "a kit pad's run, not made yet"}
    stretch: {max: 7.0}
    corners: [typ]
    temps: [27]
    reason: the zap sets the current
  - name: crossings
    row: step_crossings
    bench: x_step
    unit: count
    about: crossings on a step, exactly 1
    binding: {min: 1, max: 1}
  - name: crossings
    row: ramp_crossings
    bench: x_ramp
    unit: count
    about: crossings on a ramp, none
    binding: {min: 0, max: 0}
  - name: em_ratio
    bench: x_check_em
    unit: ratio
    about: current density over the process value
    binding: {max: 1.0}
    corners: [typ]
    temps: [27]
    reason: a check of the drawn layout
width_goal: narrower than a kit cell
