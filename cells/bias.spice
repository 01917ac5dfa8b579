* Replica bias cell
* The replicas carry a quarter of the core fingers, so they share the core
* finger geometry and sit in the core array.
.subckt bias iref vcm1 vcm2 vdd vss
XND iref iref vss vss sg13_hv_nmos w={w_bias_d} l={l_bias} ng={ng_bias_d}
XN1 vcm1 iref vss vss sg13_hv_nmos w={w_bias_1} l={l_bias} ng={ng_bias_1}
XN2 vcm2 iref vss vss sg13_hv_nmos w={w_bias_2} l={l_bias} ng={ng_bias_2}
XR1 vcm1 vcm1 vdd vdd sg13_hv_pmos w={w_rep} l={l_core} ng={ng_rep}
XR2 mid mid vdd vdd sg13_hv_pmos w={w_rep} l={l_core} ng={ng_rep}
XR3 vcm2 vcm2 mid mid sg13_hv_pmos w={w_rep} l={l_core} ng={ng_rep}
.ends bias
