# Copy of the multiplier specification with a second closing brace after corner tt_27
# Read as a Tcl dict by tool/spec.tcl, after whole-line comments are dropped.
# Values in V, A, ohm, F and degrees C, sizes in um, and limits in the unit of each specification row.

kit ihp-sg13g2
cell multiplier
vdd 3.3

corners {
    tt_27  {process tt temp 27}}
    tt_m40 {process tt temp -40}
    tt_125 {process tt temp 125}
    ss_27  {process ss temp 27}
    ss_m40 {process ss temp -40}
    ss_125 {process ss temp 125}
    ff_27  {process ff temp 27}
    ff_m40 {process ff temp -40}
    ff_125 {process ff temp 125}
    sf_27  {process sf temp 27}
    sf_m40 {process sf temp -40}
    sf_125 {process sf temp 125}
    fs_27  {process fs temp 27}
    fs_m40 {process fs temp -40}
    fs_125 {process fs temp 125}
}

# Bench load and return level
load {r 1000 c 1e-12 vref 1.15}

# Full-scale differences V1' - V1 and V2 - V2'
fullscale {v1d 0.4 v2d 0.4}

# Least margins of the convertor conditions
margins {inversion 0.05 saturation 0.05 on 0.05}

iref 4.3e-6

# Limits repeated from the locked specification
limits {
    supply_current {max 400}
    thd {max 1.0}
    bandwidth {min 5}
    offset {min -10 max 10}
    feedthrough {max 1.0}
    area {max 20000}
    gain_prediction {max 15}
    distortion_prediction {min 0.5 max 2.0}
    thd_agreement {max 10}
}

# Hand-calculated geometry, replaced by the sizer
start {
    l_core 2.75 w_core 34 ng_core 4
    w_rep 8.5 ng_rep 1
    l_mirror 10 w_mirror 80 ng_mirror 8
    l_bias 8 w_bias_d 8 ng_bias_d 4 w_bias_1 8 ng_bias_1 4 w_bias_2 14 ng_bias_2 7
    x 0.32 y 0.53
}
