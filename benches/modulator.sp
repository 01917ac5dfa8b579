* Modulator with a triangle on V1d and a sine carrier on V2d
.include $ROOT/build/cells/bench_params.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Hold the triangle top for 1 ps, because a pulse width of zero would be
* read as the stop time.
Vd1 d1 0 dc 0 pulse({-v1fs} {v1fs} 0 0.5m 0.5m 1p 1m)
Vd2 d2 0 dc 0 sin(0 {v2fs} 20k)

* Inputs around the replica levels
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
* Settle one period, keep one
tran 0.5u 2m 0 0.5u
linearize v(d1) v(d2) i(Vsense)

* Write drives and output current
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata modulator_record.txt v(d1) v(d2) i(Vsense)
.endc
.end
