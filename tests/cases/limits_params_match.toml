# Corner parameters equal to the specification case
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
params = {v1fs = 0.4, v2fs = 0.4, vref = 1.15, rload = 1000, cload = 1e-12, thd_freq = 1e3, thd_swing = 0.3}

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 3.3
temp = -40
params = {v1fs = 0.4, v2fs = 0.4, vref = 1.15, rload = 1000, cload = 1e-12, thd_freq = 1e3, thd_swing = 0.3}

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 400
unit = "uA"
