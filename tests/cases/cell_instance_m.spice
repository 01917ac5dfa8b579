* Multiplier case with a multiplied convertor instance
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
XA out r v1 v2 vdd vi_convertor m=2
XM r out vss mirror
XBIAS iref vcm1 vcm2 vdd vss bias
.ends multiplier
