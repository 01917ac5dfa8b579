* V1 feedthrough with V2d = 0
.include $ROOT/build/cells/bench_params.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs around the replica levels
Vd1 d1 0 0
Vd2 d2 0 0
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* Load to the return level
Vsense out outl 0
Rload outl vref {rload}
Cload outl vref {cload}
Vref vref 0 {vref}

.csparam v1full={v1fs}
.csparam v2full={v2fs}

.control
* Measure the zero-input output
op
let current = i(Vsense)
set izero = "$&current"

* Measure the full-scale output
alter Vd1 dc = $&v1full
alter Vd2 dc = $&v2full
op
let current = i(Vsense) - ($izero)
set full = "$&current"
if abs($full) < 1e-9
  echo "feedthrough: the full-scale output is only $full A"
  quit 1
end

* Sweep V1d at zero V2d
alter Vd2 dc = 0
let v1lo = -v1full
let v1step = v1full/20
dc Vd1 $&v1lo $&v1full $&v1step
let change = abs(i(Vsense) - ($izero))
let v1_pct = 100*vecmax(change)/abs($full)
echo "v1_pct = $&v1_pct"
.endc
.end
