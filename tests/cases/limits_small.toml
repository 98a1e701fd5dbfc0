[[spec]]
name = "dc_gain"
figure = "open_loop.gain_db"
min = 60

[[spec]]
name = "power_mismatch"
figure = "power.power_mw"
max = 1.6

[[spec]]
name = "unity_gain_freq"
figure = "open_loop.ugf_mhz"
min = 40

[[spec]]
name = "unity_gain_freq_wide"
figure = "open_loop.ugf_mhz"
min = 80
