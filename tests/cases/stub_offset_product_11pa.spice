* Multiplier stub whose product term moves 11 pA over 10 mV of V1d
* Iout = 0.3 uA + 150 uA/V V1d + 2.75e-09 A/V2 V2d (V1d - 0.1 V), so at V2d = 0.4 V
* the output less its V2d = 0 value changes by 11 pA over 10 mV of V1d and is
* zero at V1d = 100 mV.
* Drives are measured down from vdd, so V1d = v(v1) - v(v1b) and V2d = v(v2b) - v(v2).
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Bout vss out i='0.3u + 150u*(v(v1)-v(v1b)) + 2.75e-09*(v(v2b)-v(v2))*(v(v1)-v(v1b)-0.1)'
.ends multiplier
