* Harmonic distortion with V1d at full scale and a sine on V2d
.include $ROOT/build/cells/bench_params.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs around the replica levels
Vd1 d1 0 0
Vd2 d2 0 dc 0 sin(0 0 1k)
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
.csparam share={thd_swing}
.csparam freq={thd_freq}

.control
* Repeat the supply bench
let v1lo = -v1full
let v1step = v1full/2
let v2lo = -v2full
let v2step = v2full/2
dc Vd1 $&v1lo $&v1full $&v1step Vd2 $&v2lo $&v2full $&v2step
let idd = -i(Vsup)
let supply = vecmax(idd)
let target = share*supply
let supply_ua = supply*1e6
echo "supply_ua = $&supply_ua"

* Keep scalars in variables, because every analysis starts a new plot.
set target = "$&target"

* Find the V2d amplitude
alter Vd1 dc = $&v1full
dc Vd2 -1.2 1.2 0.002
let iout = i(Vsense)
let npts = length(iout)
let mid = (npts - 1)/2
let k = 1
let found = 0
while k <= mid
  let reach = iout[mid + k] - iout[mid - k]
  if reach >= $target
    let found = k
    break
  end
  let k = k + 1
end
if found = 0
  echo "thd: the swing never reaches $target A below 1.2 V of V2d"
  quit 1
end
let below = iout[mid + found - 1] - iout[mid - found + 1]
let above = iout[mid + found] - iout[mid - found]
let amplitude = 0.002*(found - 1 + ($target - below)/(above - below))
echo "amplitude_v = $&amplitude"
set amplitude = "$&amplitude"
let trough = -amplitude
set trough = "$&trough"

* Save peaks for saturation margins
set wr_singlescale
set wr_vecnames
option numdgt=12
* Name each node in the deck, because the extracted netlist renames inner nets.
alter Vd2 dc = $amplitude
op
let x_a = v(xdut.xa.x)
let x_b = v(xdut.xb.x)
let x_c = v(xdut.xc.x)
let x_d = v(xdut.xd.x)
let r = v(xdut.r)
wrdata thd_peak_high.txt x_a x_b x_c x_d v1 v1b v2 v2b out r
alter Vd2 dc = $trough
op
let x_a = v(xdut.xa.x)
let x_b = v(xdut.xb.x)
let x_c = v(xdut.xc.x)
let x_d = v(xdut.xd.x)
let r = v(xdut.r)
wrdata thd_peak_low.txt x_a x_b x_c x_d v1 v1b v2 v2b out r

* Settle one period, keep four
alter Vd2 dc = 0
alter @vd2[sin] = [ 0 $amplitude $&freq ]
let period = 1/freq
let step = period/1000
let stop = 5*period
tran $&step $&stop 0 $&step
set fourgridsize=1000
set nfreqs=10
fourier $&freq i(Vsense)
echo "thd_pct = $&thd11"
linearize i(Vsense)
let iout = i(Vsense)
let kept = iout[1000,4999]
let swing_ua = (vecmax(kept) - vecmin(kept))*1e6
echo "swing_ua = $&swing_ua"
wrdata thd_record.txt i(Vsense)
.endc
.end
