# Test case: a path without its rated current (line 8); the spec must fail there.
cell: crenel_term100
short: term100
about: a path with no rated current
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: no kit cell
paths:
  - {pin: inp, terminal: RP.1}
