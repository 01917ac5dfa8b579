* Bandwidth from V2 to the output current
.include $ROOT/build/cells/bench_params.spice
* Add the M2 wells at node X, because the extraction leaves them out.
.include $ROOT/build/layout/wells.spice

* Power and bias the multiplier
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Xdut v1 v1b v2 v2b out iref vcm1 vcm2 vdd 0 multiplier

* Inputs around the replica levels
Vd1 d1 0 {v1fs}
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

.control
* Refuse a well diode on no net. Each node is named in full, because signoff
* renames these names in the deck text for the extracted netlist and would
* miss a loop variable.
op
let nodex = 0
let nodex = vecmin(v(xdut.xa.x))
if vecmin(v(xdut.xb.x)) < nodex
  let nodex = vecmin(v(xdut.xb.x))
end
if vecmin(v(xdut.xc.x)) < nodex
  let nodex = vecmin(v(xdut.xc.x))
end
if vecmin(v(xdut.xd.x)) < nodex
  let nodex = vecmin(v(xdut.xd.x))
end
if nodex < 1
  echo "ac: node X sits at $&nodex V, so a well diode is on no net"
  quit 1
end

* Find the 3 dB edge from the DC gain
* The sweep starts at 1 Hz, because a design with convertors near cut-off at
* full-scale V1d showed a pole-zero pair near 20 kHz, and an edge taken from a
* point inside it is misplaced.
ac dec 40 1 1g
let mag = abs(i(Vsense))
let edge = mag[0]/sqrt(2)
let f3db_hz = -1
meas ac f3db_hz when mag=$&edge fall=1
if f3db_hz < 0
  echo "ac: the output does not fall by 3 dB below 1 GHz"
  quit 1
end
let f3db = f3db_hz/1e6
echo "f3db_mhz = $&f3db"
.endc
.end
