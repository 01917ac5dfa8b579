* Frequency doubler with equal in-phase sines on both inputs
.include $ROOT/build/cells/bench_params.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs around the replica levels
Vd1 d1 0 dc 0 sin(0 {v1fs} 1k)
Vd2 d2 0 dc 0 sin(0 {v2fs} 1k)
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* Load to the return level
Vsense out outl 0
Rload outl vref {rload}
Cload outl vref {cload}
Vref vref 0 {vref}

.control
* Settle one period, keep four
tran 1u 5m 0 1u
linearize i(Vsense)

* Write the output current
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata doubler_record.txt i(Vsense)
.endc
.end
