# Test case: a path for pin inx, which crenel_term100 does not have (line 11); crenel check-em must fail.
cell: crenel_term100
short: term100
about: crenel_term100's current paths and one more
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: no kit cell
paths:
  - {pin: inp, terminal: RP.1, rated_ma: 4.5}
  - {pin: vcm, terminal: RP.2, rated_ma: 4.5}
  - {pin: inn, terminal: RN.2, rated_ma: 4.5}
  - {pin: inx, terminal: RN.2, rated_ma: 4.5}
figures:
  - name: em_ratio
    bench: term100_check_em
    unit: ratio
    about: current density over the process value
    binding: {max: 1.0}
    corners: [typ]
    temps: [27]
    reason: a check of the drawn layout
