# Test case: a binding max given both as a number and as max_from (line 11); `crenel spec` must fail naming line 11.
cell: crenel_x
short: x
about: a spec whose binding max has two sources
supplies: {vdd: 1.2, iovdd: 3.3}
figures:
  - name: v_pad
    bench: x_hbm
    unit: V
    about: a pad voltage
    binding: {max: 6.0, max_from: "a kit pad's run, not made yet"}
    stretch: {max: 5.0}
    corners: [typ]
    temps: [27]
    reason: the zap sets the current
width_goal: no kit cell
