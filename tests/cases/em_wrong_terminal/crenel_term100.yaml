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
