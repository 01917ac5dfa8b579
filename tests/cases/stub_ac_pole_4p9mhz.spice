* Multiplier stub for the ac bench, one pole at 4.9 MHz
* Output current 100 uA/V * V2d through 1 kOhm and 32.481 pF
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Gin vss pole v2b v2 1m
Rpole pole vss 1k
Cpole pole vss 32.481p
Gout vss out pole vss 100u
Xa vdd vss node_x
Xb vdd vss node_x
Xc vdd vss node_x
Xd vdd vss node_x
.ends multiplier

* Node X of each convertor at two thirds of vdd
.subckt node_x vdd vss
Rtop vdd x 10k
Rbottom x vss 20k
.ends node_x
