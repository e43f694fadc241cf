# Test case: a row cell (config crenel_core) with a width_goal (line 7); `crenel spec` must fail naming line 7.
cell: crenel_x
short: x
about: a row cell given a ring cell's width goal
config: crenel_core
supplies: {vdd: 1.2}
width_goal: no kit cell
figures:
  - name: delay_rise_ps
    bench: x_tran
    unit: ps
    about: a delay
    binding: {max: 150}
