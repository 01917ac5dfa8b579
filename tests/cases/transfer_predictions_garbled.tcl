# Predicted conversion gain 2K by corner, with a brace left open
tt_27 {gain_ua_v2 165}
ss_27 {gain_ua_v2 140
