# Test case: inp rated twice (line 9); the spec must fail there.
cell: crenel_term100
short: term100
about: one pin with two paths
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: no kit cell
paths:
  - {pin: inp, terminal: RP.1, rated_ma: 4.5}
  - {pin: inp, terminal: RP.1, rated_ma: 2}
figures:
  - name: em_ratio
    bench: term100_check_em
    unit: ratio
    about: current density over the process value
    binding: {max: 1.0}
    corners: [typ]
    temps: [27]
    reason: a check of the drawn layout
