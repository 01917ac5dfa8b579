* One sg13_hv_pmos at a set drive and drain bias
.lib cornerMOShv.lib mos_tt
.temp 27

* source at vdd, gate and drain below it
Vs s 0 3.3
Vg g 0 {3.3 - drive}
Vd dd 0 {3.3 - vds}
Vm dd d 0
Xm d g s s sg13_hv_pmos w={width*1u} l={length*1u} ng={fingers}

.control
option numdgt=12
op
print i(Vm)
print @n.xm.nsg13_hv_pmos[gm]
.endc
.end
