* Offset referred to V1 with V2d at full scale
.include $ROOT/build/cells/bench_params.spice

Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* inputs around the replica levels
Vd1 d1 0 0
Vd2 d2 0 {v2fs}
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* load to the return level
Vsense out outl 0
Rload outl vref {rload}
Cload outl vref {cload}
Vref vref 0 {vref}

.csparam v2full={v2fs}
.csparam v2step={-v2fs/4}

.control
* Keep V1d in Vd1 and only the secant step in a variable
* A variable holds six digits, which at an offset of 0.1 V or more is a step
* of 1 uV of V1d, coarser than the 10 pA goal. The transfer is linear near
* V1d = 0, so two secant steps land within 10 pA (under 0.1 uV of V1d). The
* loop stops there, before the difference of two equal currents is divided by.
op
let current = i(Vsense)
set ibefore = "$&current"
set step = 0.01
alter Vd1 dc = $step
op
let current = i(Vsense)
set iafter = "$&current"
repeat 4
  if abs($iafter) < 1e-11
    break
  end
  if abs(($iafter) - ($ibefore)) < 1e-15
    let where = @vd1[dc]
    echo "offset: the output does not move with V1d near $&where V"
    quit 1
  end
  let delta = -($iafter)*($step)/(($iafter) - ($ibefore))
  set step = "$&delta"
  set ibefore = $iafter
  alter Vd1 dc = @vd1[dc] + $step
  op
  let current = i(Vsense)
  set iafter = "$&current"
end
if abs($iafter) >= 1e-11
  echo "offset: the load current is still $iafter A after four secant steps"
  quit 1
end
let vos = 1e3*@vd1[dc]
echo "vos_mv = $&vos"

* Product-term offset, the zero of the output less its value at V2d = 0
* Both levels come from one sweep of V2d, so that their difference keeps every
* digit. The sweep walks down from v2fs in quarter steps, because a cold start
* at V2d = 0 needed ngspice's transient fallback at the -40 C corners, which
* left the output too unsettled for the 10 pA goal. The search starts 10 mV
* apart, as the first one does.
dc Vd2 $&v2full 0 $&v2step
let current = i(Vsense)[0] - i(Vsense)[length(i(Vsense))-1]
set ibefore = "$&current"
set step = 0.01
alter Vd1 dc = @vd1[dc] + $step
dc Vd2 $&v2full 0 $&v2step
let current = i(Vsense)[0] - i(Vsense)[length(i(Vsense))-1]
set iafter = "$&current"
repeat 4
  if abs($iafter) < 1e-11
    break
  end
  if abs(($iafter) - ($ibefore)) < 1e-15
    let where = @vd1[dc]
    echo "offset: the output does not move with V1d near $&where V"
    quit 1
  end
  let delta = -($iafter)*($step)/(($iafter) - ($ibefore))
  set step = "$&delta"
  set ibefore = $iafter
  alter Vd1 dc = @vd1[dc] + $step
  dc Vd2 $&v2full 0 $&v2step
  let current = i(Vsense)[0] - i(Vsense)[length(i(Vsense))-1]
  set iafter = "$&current"
end
if abs($iafter) >= 1e-11
  echo "offset: the product term is still $iafter A after four secant steps"
  quit 1
end
let product = 1e3*@vd1[dc]
echo "vos_product_mv = $&product"
.endc
.end
