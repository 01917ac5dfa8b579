* Mirror case with a parameter that the specification lacks
.subckt mirror in out vss
XMD in in vss vss sg13_hv_nmos w={w_mirror} l={l_mirror} ng={ng_mirror}
XMO out in vss vss sg13_hv_nmos w={w_output} l={l_mirror} ng={ng_mirror}
.ends mirror
