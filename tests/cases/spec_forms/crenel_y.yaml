# Test case: a row cell, whose rows go to crenel_core's limits file with no width goal.
cell: crenel_y
short: y
about: a row cell
config: crenel_core
supplies: {vdd: 1.2}
bias_current_ua: 100
figures:
  - name: delay_rise_ps
    bench: y_tran
    unit: ps
    about: a delay
    binding: {max: 150}
