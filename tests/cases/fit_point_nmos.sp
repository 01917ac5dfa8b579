* One sg13_hv_nmos at a set drive and drain bias
.lib cornerMOShv.lib mos_tt
.temp 27

* source at ground, gate and drain above it
Vs s 0 0
Vg g 0 {drive}
Vd dd 0 {vds}
Vm dd d 0
Xm d g s s sg13_hv_nmos w={width*1u} l={length*1u} ng={fingers}

.control
option numdgt=12
op
print i(Vm)
print @n.xm.nsg13_hv_nmos[gm]
.endc
.end
