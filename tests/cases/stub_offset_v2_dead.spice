* Multiplier stub whose output does not depend on V2
* Iout = 0.3 uA + 150 uA/V V1d, so the output is zero at V1d = -2 mV.
* Drives are measured down from vdd, so V1d = v(v1) - v(v1b) and V2d = v(v2b) - v(v2).
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Bout vss out i='0.3u + 150u*(v(v1)-v(v1b))'
.ends multiplier
