# Sizes whose replica finger is narrower than the core finger
l_core 2.75
w_core 34
ng_core 4
w_rep 8.4
ng_rep 1
l_mirror 10
w_mirror 80
ng_mirror 8
l_bias 8
w_bias_d 8
ng_bias_d 4
w_bias_1 8
ng_bias_1 4
w_bias_2 14
ng_bias_2 7
iref 4.3e-06
