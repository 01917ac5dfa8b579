* multiplier, extracted by Magic
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
X0 xa_x__w_1t1 v2__label2xt3 r__a_1t2 xa_x__w_1t1 sg13_hv_pmos w=8.25u l=2.5u
Cw0 xa_x__w_1t1 vss 1e-14
Cw1 xa_x__w_1n2 vdd__label8xt0 2e-14
Cw2 xa_x__w_1t1 xa_x__w_1n2 5e-14
Cw3 xa_x__w_1t1 v2__label2xt3 3e-15
Cw4 xa_x__w_1t1 r__a_1t2 4e-15
Cw5 r__a_1t2 out__label4xt1 6e-15
Cw6 v2__label2xt3 v2b 7e-15
Cw7 xb_x vss 1e-15
Cw8 xc_x vss 1e-15
Cw9 xd_x vss 1e-15
Cw10 r vss 1e-15
Rw0 xa_x__w_1t1 xa_x__w_1n2 12.5
.ends multiplier
