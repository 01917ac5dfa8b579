v {xschem version=3.4.7 file_version=1.2
* Four-quadrant multiplier
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include $OURSQ_ROOT/build/cells/multiplier.spice)"
}
V {}
S {}
E {}
L 4 -140 -120 140 -120 {}
L 4 -140 120 140 120 {}
L 4 -140 -120 -140 120 {}
L 4 140 -120 140 120 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 40 -140 40 {}
L 4 -160 80 -140 80 {}
L 4 140 0 160 0 {}
L 4 -80 120 -80 140 {}
L 4 -40 120 -40 140 {}
L 4 0 120 0 140 {}
L 4 0 -140 0 -120 {}
L 4 80 120 80 140 {}
L 4 -14 -14 14 14 {}
L 4 -14 14 14 -14 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=v1 dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=v1b dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=v2 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=v2b dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -82.5 137.5 -77.5 142.5 {name=iref dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=vcm1 dir=out}
B 5 -2.5 137.5 2.5 142.5 {name=vcm2 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
A 4 0 0 20 0 360 {}
T {v1} -130 -87 0 0 0.2 0.2 {}
T {v1b} -130 -47 0 0 0.2 0.2 {}
T {v2} -130 33 0 0 0.2 0.2 {}
T {v2b} -130 73 0 0 0.2 0.2 {}
T {out} 130 -7 0 1 0.2 0.2 {}
T {iref} -80 100 0 0 0.2 0.2 {hcenter=true}
T {vcm1} -40 100 0 0 0.2 0.2 {hcenter=true}
T {vcm2} 0 100 0 0 0.2 0.2 {hcenter=true}
T {vdd} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 80 100 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 -140 0 0 0.2 0.2 {}
