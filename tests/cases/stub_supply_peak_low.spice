* Multiplier stub for the supply bench, peak at V1d = V2d = -full scale
* VDD current: 3.3 V / 10 kOhm - 30 uA/V * V1d - 90 uA/V * V2d
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Gv1 vdd vss v1b v1 30u
Gv2 vdd vss v2 v2b 90u
.ends multiplier
