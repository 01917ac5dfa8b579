* Output current noise at 1 kHz
.include $ROOT/build/cells/bench_params.spice
* The M2 wells are left out. They add only capacitance at node X, which has no
* effect at 1 kHz, far below the poles.

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs at the replica levels
* Both differences are zero, so the output current is zero and the load sits
* at vref. Noise of the bias cell on vcm1 and vcm2 then reaches the four
* convertors alike and cancels at the output.
Vd1 d1 0 0
Vd2 d2 0 0 ac 1
Ev1 v1 0 vol='v(vcm1) + v(d1)/2'
Ev1b v1b 0 vol='v(vcm1) - v(d1)/2'
Ev2 v2 0 vol='v(vcm2) - v(d2)/2'
Ev2b v2b 0 vol='v(vcm2) + v(d2)/2'

* Load to the return level
Vsense out outl 0
Rload outl vref {rload}
Cload outl vref {cload}
Vref vref 0 {vref}

* Sense the load current as a voltage
* The noise analysis takes a voltage output, so Hsense gives 1 V for each A
* in Vsense and its noise in V/rtHz reads as A/rtHz.
Hsense sense 0 Vsense 1

.control
* Find the noise at 1 kHz
* The figure holds the multiplier's own noise. The thermal noise of rload
* circulates in the load, and only its share rload/(rload + output resistance)
* passes Vsense. That share is taken out in quadrature and printed apart. The
* last argument of noise asks for each device's share, which gives onoise_rload.
op
noise v(sense) Vd2 lin 1 1k 1k 1
setplot noise1
let total = onoise_spectrum
let load = onoise_rload
let own = total^2 - load^2
if not (own > 0)
  echo "noise: the output carries no noise beyond the load's own"
  quit 1
end

* Print the densities in pA/rtHz
let density = 1e12*sqrt(own)
let loadshare = 1e12*load
echo "out_pa_rthz = $&density"
echo "load_pa_rthz = $&loadshare"
.endc
.end
