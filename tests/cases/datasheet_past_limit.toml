# One case a swing or current figure of each spec: every point just inside
# its limit but one, which is just past it.

[[case]]
cell = "crenel_clamp12"
figure = "leak_ua"
temp = -40
corner = "slow"
past = 2.001
inside = 1.999

[[case]]
cell = "crenel_clamp33"
figure = "ramp_ma"
temp = 27
corner = "fast"
past = 1.001
inside = 0.999

[[case]]
cell = "crenel_clamp33"
figure = "leak_ua"
temp = 125
corner = "typ"
past = 1.001
inside = 0.999

[[case]]
cell = "crenel_cml2cmos"
figure = "ivdd_ua"
temp = -40
corner = "shift_strong"
past = 300.1
inside = 299.9

[[case]]
cell = "crenel_cmos2cml"
figure = "swing_mv"
temp = 27
corner = "slow"
past = 299.9
inside = 300.1

[[case]]
cell = "crenel_cmos2cml"
figure = "ivdd_ua"
temp = 125
corner = "shift_weak"
past = 500.1
inside = 499.9

[[case]]
cell = "crenel_demo"
figure = "tx_swing_mv"
temp = -40
corner = "typ"
past = 900.1
inside = 899.9

[[case]]
cell = "crenel_demo"
figure = "iovdd_ma"
temp = 27
corner = "typ"
past = 22.01
inside = 21.99

[[case]]
cell = "crenel_ibias"
figure = "iout_ua"
temp = 125
corner = "bias_high"
past = 120.1
inside = 119.9

[[case]]
cell = "crenel_ibias"
figure = "isupply_ua"
temp = -40
corner = "typ"
past = 150.1
inside = 149.9

[[case]]
cell = "crenel_ibias"
figure = "ioff_ua"
temp = 27
corner = "shift_weak"
past = 1.001
inside = 0.999

[[case]]
cell = "crenel_rx"
figure = "swing_mv"
temp = 125
corner = "slow"
past = 299.9
inside = 300.1

[[case]]
cell = "crenel_rx"
figure = "iovdd_ma"
temp = -40
corner = "fast"
past = 3.001
inside = 2.999

[[case]]
cell = "crenel_rx"
figure = "vdd_ma"
temp = 27
corner = "typ"
past = 1.001
inside = 0.999

[[case]]
cell = "crenel_secprot"
figure = "leak_na"
temp = 125
corner = "shift_weak"
past = 100.1
inside = 99.9

[[case]]
cell = "crenel_tx"
figure = "swing_mv"
temp = -40
corner = "shift_strong"
past = 900.1
inside = 899.9

[[case]]
cell = "crenel_tx"
figure = "iovdd_ma"
temp = 27
corner = "bias_high"
past = 16.01
inside = 15.99

[[case]]
cell = "crenel_tx"
figure = "vdd_ma"
temp = 125
corner = "typ"
past = 1.001
inside = 0.999
