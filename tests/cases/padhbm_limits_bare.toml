# padhbm case: the row without its conditions
[[spec]]
name = "rx_hbm_pad_v_stretch"
figure = "rx_hbm.hbm_pad_v"
max = 7.0
at = {temp = [27]}
