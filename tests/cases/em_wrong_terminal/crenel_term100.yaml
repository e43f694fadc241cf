# Test case: vcm names RP.1, which is on inp (line 9); crenel check-em must fail.
cell: crenel_term100
short: term100
about: crenel_term100 with vcm's terminal on the wrong node
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: no kit cell
paths:
  - {pin: inp, terminal: RP.1, rated_ma: 4.5}
  - {pin: vcm, terminal: RP.1, rated_ma: 4.5}
  - {pin: inn, terminal: RN.2, rated_ma: 4.5}
figures:
  - name: em_ratio
    bench: term100_check_em
    unit: ratio
    about: current density over the process value
    binding: {max: 1.0}
    corners: [typ]
    temps: [27]
    reason: a check of the drawn layout
