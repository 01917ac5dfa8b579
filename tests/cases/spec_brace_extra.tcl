# Specification case with a second closing brace on the ss_m40 entry

kit ihp-sg13g2
cell multiplier
corners {
    tt_27  {process tt temp 27}
    ss_m40 {process ss temp -40}}
    ff_125 {process ff temp 125}
}

# Full-scale differences
fullscale {v1d 0.4 v2d 0.4}

start {
    l_core 2.75 w_core 34 ng_core 4
    x 0.32 y 0.53
}
