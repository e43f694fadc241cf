# padhbm case: the row with two source voltages
[[spec]]
name = "rx_hbm_pad_v_stretch"
figure = "rx_hbm.hbm_pad_v"
max = 7.0
at = {temp = [27], hbm_v = ["2k", "4k"], hbm_c = "100p", hbm_r = "1.5k", hbm_l = "7.5u", rail_r = 1}
