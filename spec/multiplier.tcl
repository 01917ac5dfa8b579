# Multiplier specification

# tool/spec.tcl drops whole-line comments and reads the rest as a Tcl dict.
# Values are in V, A, ohm, F and degrees C, sizes in um, and limits in the unit
# of each specification row. V1d is V1' - V1 and V2d is V2 - V2'. The THD swing
# is the output swing peak to peak as a share of the supply current.

kit ihp-sg13g2
cell multiplier
vdd 3.3

# Process and temperature corners
corners {
    tt_27  {process tt temp 27}
    tt_m40 {process tt temp -40}
    tt_125 {process tt temp 125}
    ss_27  {process ss temp 27}
    ss_m40 {process ss temp -40}
    ss_125 {process ss temp 125}
    ff_27  {process ff temp 27}
    ff_m40 {process ff temp -40}
    ff_125 {process ff temp 125}
    sf_27  {process sf temp 27}
    sf_m40 {process sf temp -40}
    sf_125 {process sf temp 125}
    fs_27  {process fs temp 27}
    fs_m40 {process fs temp -40}
    fs_125 {process fs temp 125}
}

# Bench load and return level
load {r 1000 c 1e-12 vref 1.15}

# Full-scale V1d and V2d
fullscale {v1d 0.4 v2d 0.4}

# Least convertor condition margins
margins {inversion 0.05 saturation 0.05 on 0.05}

# Copy of the locked limits
limits {
    supply_current {max 400}
    thd {max 1.0}
    bandwidth {min 5}
    offset {min -10 max 10}
    feedthrough {max 1.0}
    area {max 20000}
    gain_prediction {max 15}
    distortion_prediction {min 0.5 max 2.0}
    thd_agreement {max 10}
}

# Device fits at each corner
# Drive sweeps run at a drain bias of vds in steps of step. The square law is
# fitted over window and the polynomial over poly, both in drive above VT. The
# window spans the M1 overdrives around y, because the conversion gain 2K comes
# from the M1 curvature there. poly reaches from the inversion margin to the
# largest M1 overdrive of the THD drive with headroom (y + V1d/2 + V2d/2 is near
# 1 V at the hot corners). Lambda comes from drain sweeps at each length at the
# lambda overdrive, with the drain bias from min (M2, near 1 V) to max (M1,
# near 2.3 V). The gm/ID table has a row every gmid step of drive, down to a
# current density of gmid floor in uA/um. The M2 well capacitance is measured
# at well_bias of reverse bias, near the level of node X.
fit {
    pmos {model sg13_hv_pmos w 34 l 2.75 ng 4}
    nmos {model sg13_hv_nmos w 80 l 10 ng 8}
    vds 1.5
    step 0.005
    window {min 0.3 max 0.9}
    poly {min 0.05 max 1.2}
    lengths {1 2 4 10}
    lambda {overdrive 0.4 min 0.9 max 2.4}
    gmid {step 0.025 floor 1e-4}
    well_bias 2.1
}

# THD swing and frequency
thd {swing 0.3 freq 1000}

# Sizer settings
# The reference corner sets the overdrives x and y. The core keeps at least core
# fingers. The bias nMOS have fingers of bias finger um at length bias l, the
# diode at least bias diode fingers, and each replica has bias replica fingers
# of the core geometry. An rppd of bias resistor width um, in bias resistor
# segments equal segments under each replica, drops bias resistor share of x and
# of x + y at the reference corner. That share holds x + y flatter from cold to
# hot, because iref is fixed and the rppd moves little with temperature.
# overdrives least takes the least x + y that keeps every condition, which
# lowers the core offset. The mirror takes mirror share of the offset budget and
# at least mirror area_min um2 per device. The core length steps by length_step
# um, and the area is the drawn gate area times area_factor.
#
# Budgets: supply is the supply current at the worst corner in uA, 5 % under its
# row to leave room for extraction and for the error of the square law. offset
# is |mean| + 3 sigma in mV at every corner, which the length search holds up to
# the bandwidth bound. drain_error is the output error from the L and R drain
# levels through the core lambda, in % of the full-scale output, and is half of
# the feedthrough row. area_factor is the bounding box over the drawn gate area
# of the layout built from the hand-calculated start geometry (8633 um2 over
# 3032 um2).
#
# guard (V) is kept beyond the margin of M2's saturation into the drain node in
# the sizer's model, because the simulated levels differ from it. At ss_125 the
# thd bench found that margin 16 to 20 mV under the model on the schematic and
# 27 mV lower again on the extracted netlist.
#
# Aims are predictions that the sizer holds at every corner besides the rows, so
# that the measured figures keep their rows. The supply budget serves as the
# supply aim.
# - offset (mV): with 30 samples the measured 3 sigma can read about 1.2 times
#   the true one, and the prediction has lain within 10 % of the measurement.
# - bandwidth (MHz): the prediction has lain 1.3 to 2.6 % under the extracted
#   bench. bandwidth_error is the error that the length's bandwidth bound
#   allows for, under the bandwidth row.
# - area (um2): the prediction lay 9 % under the drawn layout.
# - thd (%): the distortion_prediction row lets the simulated distortion reach
#   twice the prediction, so a prediction under half the thd row keeps that row.
sizing {
    reference tt_27
    core {fingers 4}
    bias {l 8 finger 2 diode 4 replica 1 resistor {share 0.4 width 0.5 segments 8}}
    mirror {share 0.5 area_min 600}
    budgets {supply 380 offset 7.5 drain_error 0.5}
    length_step 0.05
    area_factor 2.85
    guard 0.06
    aims {offset 7.5 bandwidth 6 area 18000 thd 0.5}
    bandwidth_error 0.1
    overdrives least
}
