# Predicted K by corner, in A/V2
tt_27 {k_gain 75e-6 gain_ua_v2 150}

# Entries that must be refused
fs_27 {gain_ua_v2 150}
ff_27 {k_gain 7S.5e-6}
sf_27 {k_gain 0}
