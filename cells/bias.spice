* Replica bias cell
.subckt bias iref vcm1 vcm2 vdd vss
* Mirror iref into both legs
XND iref iref vss vss sg13_hv_nmos w={w_bias_d} l={l_bias} ng={ng_bias_d}
XN1 vcm1 iref vss vss sg13_hv_nmos w={w_bias_1} l={l_bias} ng={ng_bias_1}
XN2 vcm2 iref vss vss sg13_hv_nmos w={w_bias_2} l={l_bias} ng={ng_bias_2}
* The replicas have the core finger geometry, so they sit in the core array.
* Each resistor is drawn as eight straight rppd segments side by side.
XR1 a1 a1 vdd vdd sg13_hv_pmos w={w_rep} l={l_core} ng={ng_rep}
XR2 mid mid vdd vdd sg13_hv_pmos w={w_rep} l={l_core} ng={ng_rep}
XR3 a2 a2 mid mid sg13_hv_pmos w={w_rep} l={l_core} ng={ng_rep}
* Resistor from a1 to vcm1
XRES1_1 a1 res1_1 vss rppd w={w_res} l={l_res1/8}
XRES1_2 res1_1 res1_2 vss rppd w={w_res} l={l_res1/8}
XRES1_3 res1_2 res1_3 vss rppd w={w_res} l={l_res1/8}
XRES1_4 res1_3 res1_4 vss rppd w={w_res} l={l_res1/8}
XRES1_5 res1_4 res1_5 vss rppd w={w_res} l={l_res1/8}
XRES1_6 res1_5 res1_6 vss rppd w={w_res} l={l_res1/8}
XRES1_7 res1_6 res1_7 vss rppd w={w_res} l={l_res1/8}
XRES1_8 res1_7 vcm1 vss rppd w={w_res} l={l_res1/8}
* Resistor from a2 to vcm2
XRES2_1 a2 res2_1 vss rppd w={w_res} l={l_res2/8}
XRES2_2 res2_1 res2_2 vss rppd w={w_res} l={l_res2/8}
XRES2_3 res2_2 res2_3 vss rppd w={w_res} l={l_res2/8}
XRES2_4 res2_3 res2_4 vss rppd w={w_res} l={l_res2/8}
XRES2_5 res2_4 res2_5 vss rppd w={w_res} l={l_res2/8}
XRES2_6 res2_5 res2_6 vss rppd w={w_res} l={l_res2/8}
XRES2_7 res2_6 res2_7 vss rppd w={w_res} l={l_res2/8}
XRES2_8 res2_7 vcm2 vss rppd w={w_res} l={l_res2/8}
.ends bias
