# Predicted conversion gain 2K by corner, in uA/V2
tt_27 {gain_ua_v2 165}
ss_27 {gain_ua_v2 140}

# Entries that must be refused
ff_27 {gain_ua_v2 1S0}
fs_27 {k_ua_v2 82.5}
sf_27 {gain_ua_v2 0}
