* Output current of the multiplier at two DC points
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/build/cells/multiplier.spice
.include $ROOT/build/cells/bench_params.spice
.temp 27
.param vdd=3.3

Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* inputs around the replica levels, V1d = +0.4 V and V2d swept to -0.4 V and +0.4 V
Vd1 d1 0 0.4
Vd2 d2 0 0
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* load to the return level
Vsense out outl 0
Rload outl vref {rload}
Vref vref 0 {vref}

.control
dc Vd2 -0.4 0.4 0.8
let iout = i(Vsense)*1e6
let points = length(iout)
let iout_neg = iout[0]
let iout_pos = iout[points - 1]
echo "points = $&points"
echo "iout_neg_ua = $&iout_neg"
echo "iout_pos_ua = $&iout_pos"
.endc
.end
