v {xschem version=3.4.7 file_version=1.2
* Multiplier testbench
}
G {}
K {}
V {}
S {}
E {}
N -220 -80 -160 -80 {lab=v1}
N -220 -40 -160 -40 {lab=v1b}
N -220 40 -160 40 {lab=v2}
N -220 80 -160 80 {lab=v2b}
N 0 -180 0 -140 {lab=vdd}
N -80 140 -80 200 {lab=iref}
N -40 140 -40 200 {lab=vcm1}
N 0 140 0 200 {lab=vcm2}
N 80 140 80 180 {lab=GND}
N 160 0 300 0 {lab=out}
N 300 60 300 90 {lab=outl}
N 300 90 440 90 {lab=outl}
N 300 150 440 150 {lab=vref}
N 300 150 300 180 {lab=vref}
N -760 360 -760 390 {lab=vdd}
N -640 360 -640 390 {lab=vdd}
N -640 450 -640 480 {lab=iref}
N -520 360 -520 390 {lab=d1}
N -400 360 -400 390 {lab=d2}
N -260 360 -260 390 {lab=v1}
N -60 360 -60 390 {lab=v1b}
N 140 360 140 390 {lab=v2}
N 340 360 340 390 {lab=v2b}
C {devices/code_shown.sym} -780 -560 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
"}
C {devices/code_shown.sym} -420 -560 0 0 {name=PARAMS only_toplevel=true
format="tcleval( @value )"
value="
* tt_27 values of the locked specification, repeated for a stand-alone run
.param vdd=3.3
.param v1fs=0.4
.param v2fs=0.4
.param vref=1.15
.param rload=1000
.param cload=1e-12
.include $OURSQ_ROOT/build/cells/bench_params.spice
"}
C {devices/code_shown.sym} 260 -560 0 0 {name=NGSPICE only_toplevel=true
value="
.control
op
let iout = i(Vsense)
print iout v(vcm1) v(vcm2)
.endc
"}
C {multiplier.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -220 -80 0 0 {name=p1 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} -220 -40 0 0 {name=p2 sig_type=std_logic lab=v1b}
C {devices/lab_pin.sym} -220 40 0 0 {name=p3 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} -220 80 0 0 {name=p4 sig_type=std_logic lab=v2b}
C {devices/lab_pin.sym} 0 -180 1 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 200 3 0 {name=p6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -40 200 3 0 {name=p7 sig_type=std_logic lab=vcm1}
C {devices/lab_pin.sym} 0 200 3 0 {name=p8 sig_type=std_logic lab=vcm2}
C {devices/gnd.sym} 80 180 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 220 0 0 1 {name=p9 sig_type=std_logic lab=out}
C {devices/ammeter.sym} 300 30 0 0 {name=Vsense savecurrent=false}
C {devices/lab_pin.sym} 440 90 0 1 {name=p10 sig_type=std_logic lab=outl}
C {devices/res.sym} 300 120 0 0 {name=Rload value=\{rload\}}
C {devices/capa.sym} 440 120 0 0 {name=Cload value=\{cload\}}
C {devices/vsource.sym} 300 210 0 0 {name=Vref value=\{vref\} savecurrent=false}
C {devices/gnd.sym} 300 240 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 440 150 0 1 {name=p11 sig_type=std_logic lab=vref}
C {devices/vsource.sym} -760 420 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -760 360 1 0 {name=p12 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -760 450 0 0 {name=l3 lab=GND}
C {devices/isource.sym} -640 420 0 0 {name=Iref value=\{iref\}}
C {devices/lab_pin.sym} -640 360 1 0 {name=p13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -640 480 3 0 {name=p14 sig_type=std_logic lab=iref}
C {devices/vsource.sym} -520 420 0 0 {name=Vd1 value=\{v1fs/2\} savecurrent=false}
C {devices/lab_pin.sym} -520 360 1 0 {name=p15 sig_type=std_logic lab=d1}
C {devices/gnd.sym} -520 450 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -400 420 0 0 {name=Vd2 value=\{v2fs/2\} savecurrent=false}
C {devices/lab_pin.sym} -400 360 1 0 {name=p16 sig_type=std_logic lab=d2}
C {devices/gnd.sym} -400 450 0 0 {name=l5 lab=GND}
C {devices/bsource.sym} -260 420 0 0 {name=Bv1 VAR=V FUNC="v(vcm1) + v(d1)/2" m=1}
C {devices/lab_pin.sym} -260 360 1 0 {name=p17 sig_type=std_logic lab=v1}
C {devices/gnd.sym} -260 450 0 0 {name=l6 lab=GND}
C {devices/bsource.sym} -60 420 0 0 {name=Bv1b VAR=V FUNC="v(vcm1) - v(d1)/2" m=1}
C {devices/lab_pin.sym} -60 360 1 0 {name=p18 sig_type=std_logic lab=v1b}
C {devices/gnd.sym} -60 450 0 0 {name=l7 lab=GND}
C {devices/bsource.sym} 140 420 0 0 {name=Bv2 VAR=V FUNC="v(vcm2) - v(d2)/2" m=1}
C {devices/lab_pin.sym} 140 360 1 0 {name=p19 sig_type=std_logic lab=v2}
C {devices/gnd.sym} 140 450 0 0 {name=l8 lab=GND}
C {devices/bsource.sym} 340 420 0 0 {name=Bv2b VAR=V FUNC="v(vcm2) + v(d2)/2" m=1}
C {devices/lab_pin.sym} 340 360 1 0 {name=p20 sig_type=std_logic lab=v2b}
C {devices/gnd.sym} 340 450 0 0 {name=l9 lab=GND}
