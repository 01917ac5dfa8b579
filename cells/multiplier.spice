* Four-quadrant multiplier
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
XA out r v1 v2 vdd vi_convertor
XB r out v1b v2 vdd vi_convertor
XC r out v1 v2b vdd vi_convertor
XD out r v1b v2b vdd vi_convertor
XM r out vss mirror
XBIAS iref vcm1 vcm2 vdd vss bias
.ends multiplier
