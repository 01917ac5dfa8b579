* V-I convertor
.subckt vi_convertor d1 d2 vin1 vin2 vdd
XM3 x vin1 vdd vdd sg13_hv_pmos w={w_core} l={l_core} ng={ng_core}
XM2 d2 vin2 x x sg13_hv_pmos w={w_core} l={l_core} ng={ng_core}
XM1 d1 x vdd vdd sg13_hv_pmos w={w_core} l={l_core} ng={ng_core}
.ends vi_convertor
