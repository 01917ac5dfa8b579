# Limits case with the offset minimum below the specification case
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 400
unit = "uA"

[[spec]]
name = "bandwidth"
figure = "ac.f3db_mhz"
min = 5.0
unit = "MHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -12
max = 10
samples = 30
statistic = "3sigma"

[[spec]]
name = "noise"
figure = "noise.out_pa_rthz"
stretch = true
