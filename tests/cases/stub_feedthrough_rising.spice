* Multiplier stub whose V2d = 0 output changes most at V1d = +full scale
* Iout = 150 uA/V2 V1d V2d + 1 uA + 5 uA/V V1d + 10 uA/V2 V1d^2
* Drives are measured down from vdd, so V1d = v(v1) - v(v1b) and V2d = v(v2b) - v(v2).
* Converge the square term fully. At the default reltol of 1e-3 ngspice
* accepts the first Newton step from the previous sweep point wherever its
* error, 10 uA/V2 times the 20 mV step squared (4 nA), is under reltol times
* the output (above 4 uA from V1d = 0.36 V).
.options reltol=1e-6
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Bout vss out i='150u*(v(v1)-v(v1b))*(v(v2b)-v(v2)) + 1u + 5u*(v(v1)-v(v1b)) + 10u*(v(v1)-v(v1b))**2'
.ends multiplier
