* Cell whose comment names {w_unknown}
.subckt single a b vdd
XP1 a b vdd vdd sg13_hv_pmos w={w_core} l={l_core} ng={ng_core}
.ends single
