* Replica levels at zero input
.include $ROOT/build/cells/bench_params.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs at the replica levels
Ev1 v1 0 vol='v(vcm1)'
Ev1b v1b 0 vol='v(vcm1)'
Ev2 v2 0 vol='v(vcm2)'
Ev2b v2b 0 vol='v(vcm2)'

* Load to the return level
Vsense out outl 0
Rload outl vref {rload}
Cload outl vref {cload}
Vref vref 0 {vref}

.control
op
let vcm1 = v(vcm1)
let vcm2 = v(vcm2)
let idd = -i(Vsup)*1e6
echo "vcm1_v = $&vcm1"
echo "vcm2_v = $&vcm2"
echo "idd_zero_ua = $&idd"
.endc
.end
