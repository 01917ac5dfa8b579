# Offset bench without an offset row
# The corners repeat three of the locked ones, because a configuration that
# includes the locked file takes its offset row too.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
params = {v1fs = 0.4, v2fs = 0.4, vref = 1.15, rload = 1000, cload = 1e-12, thd_freq = 1e3, thd_swing = 0.3}

[[corner]]
name = "ss_125"
process = "ss"
vdd = 3.3
temp = 125
params = {v1fs = 0.4, v2fs = 0.4, vref = 1.15, rload = 1000, cload = 1e-12, thd_freq = 1e3, thd_swing = 0.3}

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 3.3
temp = -40
params = {v1fs = 0.4, v2fs = 0.4, vref = 1.15, rload = 1000, cload = 1e-12, thd_freq = 1e3, thd_swing = 0.3}

[[cell]]
name = "multiplier"
layout = "build/layout/multiplier.gds"
schematic = "build/cells/multiplier.spice"
ports = "v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss"
parasitics = "rc"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
