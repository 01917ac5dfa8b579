* Cell with m= on a continuation line
.subckt pair a b vdd
XP1 a b vdd vdd sg13_hv_pmos w={w_core} l={l_core}
+ ng={ng_core} m=2
.ends pair
