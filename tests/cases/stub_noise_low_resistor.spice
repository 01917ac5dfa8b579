* Multiplier stub for the noise bench, a 1 Ohm resistor as the output
* Its thermal noise current sqrt(4kT/1 Ohm) divides with the 1 kOhm load, so
* 1/1001 of it passes the sense source, 32 times less than the load's own share.
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Rout out vss 1
.ends multiplier
