# Multiplier specification
# Read as a Tcl dict by tool/spec.tcl, after whole-line comments are dropped.
# Values in V, A, ohm, F and degrees C, sizes in um, and limits in the unit of each specification row.

kit ihp-sg13g2
cell multiplier
vdd 3.3

corners {
    tt_27  {process tt temp 27}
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

# Device fits at each corner
# Drive sweeps run at a drain bias of vds and in steps of step. The square law is
# fitted on the window and the polynomial over poly, both as drive above VT. The
# poly range reaches from the inversion margin to the largest M1 overdrive of the
# THD drive with headroom (y + V1d/2 + V2d/2 near 1 V at the hot corners).
# Lambda comes from drain sweeps at each length, at the given overdrive, between
# the lambda min and max of drain bias, which span M2 (near 1 V) to M1 (near 2.3 V).
# The gm/ID table has a row every gmid step of drive, down to a current density
# of gmid floor in uA/um.
fit {
    pmos {model sg13_hv_pmos w 34 l 2.75 ng 4}
    nmos {model sg13_hv_nmos w 80 l 10 ng 8}
    vds 1.5
    step 0.005
    window {min 0.15 max 0.6}
    poly {min 0.05 max 1.2}
    lengths {1 2 4 10}
    lambda {overdrive 0.4 min 0.9 max 2.4}
    gmid {step 0.025 floor 1e-4}
}

# Hand-calculated geometry, replaced by the sizer
start {
    l_core 2.75 w_core 34 ng_core 4
    w_rep 8.5 ng_rep 1
    l_mirror 10 w_mirror 80 ng_mirror 8
    l_bias 8 w_bias_d 8 ng_bias_d 4 w_bias_1 8 ng_bias_1 4 w_bias_2 14 ng_bias_2 7
    x 0.32 y 0.53
}
