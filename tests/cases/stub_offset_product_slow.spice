* Multiplier stub whose product term has a triple zero
* Iout = 5 uA/V V1d + 2.5 mA/V4 V2d (V1d - 20 mV)^3, so the output less its
* V2d = 0 value is zero only at V1d = 20 mV, and a secant search from near
* V1d = 0 closes on it too slowly to land within 10 pA in four steps.
* Drives are measured down from vdd, so V1d = v(v1) - v(v1b) and V2d = v(v2b) - v(v2).
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Bout vss out i='5u*(v(v1)-v(v1b)) + 2.5m*(v(v2b)-v(v2))*(v(v1)-v(v1b)-0.02)**3'
.ends multiplier
