* M2 with a length that lost its equals sign
* V-I convertor
.subckt vi_convertor d1 d2 vin1 vin2 vdd
XM3 x vin1 vdd vdd sg13_hv_pmos w=33u l=2.5u ng=4
XM2 d2 vin2 x x sg13_hv_pmos w=33u l 2.5u ng=4
XM1 d1 x vdd vdd sg13_hv_pmos w=33u l=2.5u ng=4
.ends vi_convertor

* Output mirror
.subckt mirror in out vss
XMD in in vss vss sg13_hv_nmos w=69.36u l=8.65u ng=8
XMO out in vss vss sg13_hv_nmos w=69.36u l=8.65u ng=8
.ends mirror

* Replica bias cell
* The replicas carry a quarter of the core fingers, so they share the core
* finger geometry and sit in the core array.
.subckt bias iref vcm1 vcm2 vdd vss
XND iref iref vss vss sg13_hv_nmos w=8u l=8u ng=4
XN1 vcm1 iref vss vss sg13_hv_nmos w=8u l=8u ng=4
XN2 vcm2 iref vss vss sg13_hv_nmos w=14u l=8u ng=7
XR1 vcm1 vcm1 vdd vdd sg13_hv_pmos w=8.25u l=2.5u ng=1
XR2 mid mid vdd vdd sg13_hv_pmos w=8.25u l=2.5u ng=1
XR3 vcm2 vcm2 mid mid sg13_hv_pmos w=8.25u l=2.5u ng=1
.ends bias

* Four-quadrant multiplier
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
XA out r v1 v2 vdd vi_convertor
XB r out v1b v2 vdd vi_convertor
XC r out v1 v2b vdd vi_convertor
XD out r v1b v2b vdd vi_convertor
XM r out vss mirror
XBIAS iref vcm1 vcm2 vdd vss bias
.ends multiplier

