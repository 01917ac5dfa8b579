* Supply current over the full-scale input grid
.include $ROOT/build/cells/bench_params.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs around the replica levels
Vd1 d1 0 0
Vd2 d2 0 0
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* Load to the return level
Vsense out outl 0
Rload outl vref {rload}
Cload outl vref {cload}
Vref vref 0 {vref}

.csparam v1full={v1fs}
.csparam v2full={v2fs}

.control
* Find the largest supply current
let v1lo = -v1full
let v1step = v1full/2
let v2lo = -v2full
let v2step = v2full/2
dc Vd1 $&v1lo $&v1full $&v1step Vd2 $&v2lo $&v2full $&v2step
let idd = -i(Vsup)*1e6
let worst = vecmax(idd)
echo "idd_ua = $&worst"
.endc
.end
