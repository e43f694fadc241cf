# Test case: paths given as a mapping (line 8); the spec must fail there.
cell: crenel_term100
short: term100
about: paths that are no list
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: no kit cell
paths:
  pin: inp
