* Multiplier stub for the ac bench with no node X, one pole at 5 MHz
* Output current 100 uA/V * V2d through 1 kOhm and 31.831 pF
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Gin vss pole v2b v2 1m
Rpole pole vss 1k
Cpole pole vss 31.831p
Gout vss out pole vss 100u
.ends multiplier
