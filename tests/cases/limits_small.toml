[[spec]]
name = "dc_gain"
figure = "open_loop.gain_db"
min = 60

[[spec]]
name = "power_mismatch"
figure = "power.power_mw"
max = 1.6
