* Copy of the multiplier netlist written by tool/netlist.tcl, with the convertor given a vss pin and the source of XM3 on it
* V-I convertor
.subckt vi_convertor d1 d2 vin1 vin2 vdd vss
XM3 x vin1 vss vdd sg13_hv_pmos w=34u l=2.75u ng=4
XM2 d2 vin2 x x sg13_hv_pmos w=34u l=2.75u ng=4
XM1 d1 x vdd vdd sg13_hv_pmos w=34u l=2.75u ng=4
.ends vi_convertor

* Output mirror
.subckt mirror in out vss
XMD in in vss vss sg13_hv_nmos w=80u l=10u ng=8
XMO out in vss vss sg13_hv_nmos w=80u l=10u ng=8
.ends mirror

* Replica bias cell
* The replicas have the core's finger count and geometry, so they sit in the
* core array. Each resistor is eight equal straight rppd segments in series,
* drawn side by side in the layout, with its substrate terminal on vss.
.subckt bias iref vcm1 vcm2 vdd vss
XND iref iref vss vss sg13_hv_nmos w=8u l=8u ng=4
XN1 vcm1 iref vss vss sg13_hv_nmos w=8u l=8u ng=4
XN2 vcm2 iref vss vss sg13_hv_nmos w=14u l=8u ng=7
XR1 a1 a1 vdd vdd sg13_hv_pmos w=8.5u l=2.75u ng=1
XR2 mid mid vdd vdd sg13_hv_pmos w=8.5u l=2.75u ng=1
XR3 a2 a2 mid mid sg13_hv_pmos w=8.5u l=2.75u ng=1
XRES1_1 a1 res1_1 vss rppd w=0.5u l=34.765u
XRES1_2 res1_1 res1_2 vss rppd w=0.5u l=34.765u
XRES1_3 res1_2 res1_3 vss rppd w=0.5u l=34.765u
XRES1_4 res1_3 res1_4 vss rppd w=0.5u l=34.765u
XRES1_5 res1_4 res1_5 vss rppd w=0.5u l=34.765u
XRES1_6 res1_5 res1_6 vss rppd w=0.5u l=34.765u
XRES1_7 res1_6 res1_7 vss rppd w=0.5u l=34.765u
XRES1_8 res1_7 vcm1 vss rppd w=0.5u l=34.765u
XRES2_1 a2 res2_1 vss rppd w=0.5u l=55.125u
XRES2_2 res2_1 res2_2 vss rppd w=0.5u l=55.125u
XRES2_3 res2_2 res2_3 vss rppd w=0.5u l=55.125u
XRES2_4 res2_3 res2_4 vss rppd w=0.5u l=55.125u
XRES2_5 res2_4 res2_5 vss rppd w=0.5u l=55.125u
XRES2_6 res2_5 res2_6 vss rppd w=0.5u l=55.125u
XRES2_7 res2_6 res2_7 vss rppd w=0.5u l=55.125u
XRES2_8 res2_7 vcm2 vss rppd w=0.5u l=55.125u
.ends bias

* Four-quadrant multiplier
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
XA out r v1 v2 vdd vss vi_convertor
XB r out v1b v2 vdd vss vi_convertor
XC r out v1 v2b vdd vss vi_convertor
XD out r v1b v2b vdd vss vi_convertor
XM r out vss mirror
XBIAS iref vcm1 vcm2 vdd vss bias
.ends multiplier

