* Output current with one M3 gate shifted by 1 mV
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.include cells.spice
.param vdd=3.3 shift=0

Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* inputs around the replica levels, V2d at full scale
Vd1 d1 0 0
Vd2 d2 0 {v2fs}
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* load to the return level
Vsense out outl 0
Rload outl vref {rload}
Vref vref 0 {vref}

.control
option numdgt=10
dc Vd1 -1e-4 1e-4 1e-4
let iout = i(Vsense)*1e6
let gain = (iout[2] - iout[0]) / 2e-4
let base = iout[1]
echo "gain_ua_v = $&gain"
echo "base_ua = $&base"
alterparam shift = -0.001
reset
op
let shifted = i(Vsense)*1e6
echo "shifted_ua = $&shifted"
.endc
.end
