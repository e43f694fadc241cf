# Test case: a ring cell that names no current path; crenel check-em must fail.
cell: crenel_term100
short: term100
about: crenel_term100 with no paths
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: no kit cell
