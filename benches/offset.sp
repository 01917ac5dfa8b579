* Offset referred to V1 with V2d at full scale
.include $ROOT/build/cells/bench_params.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs around the replica levels
Vd1 d1 0 0
Vd2 d2 0 {v2fs}
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* Load to the return level
Vsense out outl 0
Rload outl vref {rload}
Cload outl vref {cload}
Vref vref 0 {vref}

.csparam v2full={v2fs}
.csparam v2step={-v2fs/4}

.control
* Find the zero of the load current
* V1d stays in Vd1 and only the secant step in a variable, because a variable
* holds six digits (1 uV of V1d at an offset of 0.1 V, coarser than the 10 pA
* goal). The loop stops within 10 pA, before two equal currents are divided.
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

* Print the offset
if abs($iafter) >= 1e-11
  echo "offset: the load current is still $iafter A after four secant steps"
  quit 1
end
let vos = 1e3*@vd1[dc]
echo "vos_mv = $&vos"

* Find the zero of the product term
* The zero of the output less its value at V2d = 0 is informative only, so a
* failed search prints why and leaves vos_mv standing. Both levels come from
* one sweep of V2d, which keeps every digit of their difference. The sweep
* walks down from v2fs in quarter steps, because a cold start at V2d = 0 needed
* the transient fallback at the -40 C corners and left the output unsettled.
dc Vd2 $&v2full 0 $&v2step
let current = i(Vsense)[0] - i(Vsense)[length(i(Vsense))-1]
set ibefore = "$&current"
set step = 0.01
alter Vd1 dc = @vd1[dc] + $step
dc Vd2 $&v2full 0 $&v2step
let current = i(Vsense)[0] - i(Vsense)[length(i(Vsense))-1]
set iafter = "$&current"
set searching = 1

* Refuse a product term that moves less than the 10 pA goal over the first step
if abs(($iafter) - ($ibefore)) < 1e-11
  let where = @vd1[dc]
  echo "offset: product-term search stopped, the output does not move with V2d near V1d = $&where V"
  set searching = 0
end

* Step to the zero
if $searching
  repeat 4
    if abs($iafter) < 1e-11
      break
    end
    if abs(($iafter) - ($ibefore)) < 1e-15
      let where = @vd1[dc]
      echo "offset: product-term search stopped, the product term does not move with V1d near $&where V"
      set searching = 0
      break
    end
    let delta = -($iafter)*($step)/(($iafter) - ($ibefore))
    set step = "$&delta"
    set ibefore = $iafter
    alter Vd1 dc = @vd1[dc] + $step
    dc Vd2 $&v2full 0 $&v2step
    let current = i(Vsense)[0] - i(Vsense)[length(i(Vsense))-1]
    set iafter = "$&current"
  end
end
if $searching
  if abs($iafter) >= 1e-11
    echo "offset: product-term search stopped, the product term is still $iafter A after four secant steps"
    set searching = 0
  end
end

* Print the product-term offset
if $searching
  let product = 1e3*@vd1[dc]
  echo "vos_product_mv = $&product"
end
.endc
.end
