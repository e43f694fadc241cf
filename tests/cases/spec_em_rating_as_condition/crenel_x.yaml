# Test case: a rating written as a condition of the em bench (line 9); `crenel spec` must fail naming line 9.
cell: crenel_x
short: x
about: a ring cell
supplies: {vdd: 1.2, iovdd: 3.3}
paths:
  - {pin: inp, rated_ma: 4.5}
conditions:
  x_check_em: {inp_rated_ma: 2.0}
figures:
  - name: em_ratio
    bench: x_check_em
    unit: ratio
    about: current density over the process value
    binding: {max: 1.0}
width_goal: no kit cell
