# Oursq square-law multiplier

Oursq sizes square-law analog cells and carries them to a signed-off layout. Its first cell is the four-quadrant multiplier of Bult and Wallinga ("A CMOS Four-Quadrant Analog Multiplier", Sections II and III) on the IHP SG13G2 thick-oxide devices at 3.3 V.

The multiplier contains four three-transistor V-I convertors of `sg13_hv_pmos` devices of one geometry, cross-coupled into two two-quadrant halves. An `sg13_hv_nmos` mirror turns the difference of the L and R currents into a single-ended output current, Iout = IL - IR = 2K(V2 - V2')(V1' - V1), where the voltages are source-gate drives measured down from vdd. A replica bias cell, fed by a reference current on pin iref, sets the input common-mode levels vcm1 and vcm2, so the overdrives of the core follow the threshold over the corners. Each M2 sits in an n-well of its own tied to its node X, so its threshold sees no body effect.

## Ports

| Port | Direction | Function |
|---|---|---|
| v1, v1b | input | gates of the M3 devices (V1 and V1') |
| v2, v2b | input | gates of the M2 devices (V2 and V2') |
| out | output | single-ended output current |
| iref | input | reference current of the bias cell, 1.38 uA into the pin. The rows are met at this value. With iref 10 % low the bandwidth row is missed at the 125 C corners. |
| vcm1, vcm2 | output | common-mode levels of the V1 and V2 inputs |
| vdd | supply | 3.3 V |
| vss | supply | ground and substrate |

The figures for iref come from `signoff sim signoff/multiplier.toml ac supply` on the extracted netlist of the build of 7671e07, with the value in build/cells/bench_params.spice scaled. At 90 % of 1.38 uA the bandwidth is 4.96 to 4.99 MHz at the five 125 C corners, against the specification's 5 MHz, and at 91 % its least is 5.03 MHz (sf_125). At 110 % the supply current reaches 395.1 uA at ff_m40, against 400 uA. No other row was run at another value of iref, so no tolerance on it is signed off.

## Getting started

You need Tcl 8.6 with tcllib, ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and the project's sign-off tool `signoff`, which is required. On a fresh machine two commands build and test the block:

    make
    make test

`make` fits the devices at every corner (build/fit), sizes the cell (build/sizing), writes the netlists with numeric sizes (build/cells), the layout (build/layout/multiplier.gds and multiplier.mag), the n-well diodes of the M2 wells (build/layout/wells.spice) and the extracted netlist (build/extracted/multiplier.spice). `make test` runs the unit tests and then `signoff run signoff/multiplier.toml`, which judges DRC, LVS, extraction, every row of the specification and the project's own rows at the fifteen corners on the extracted netlist, and plants the faults. Only a run whose last line is `SIGNOFF PASS` is signed off.

The Makefile sets `PDK=ihp-sg13g2` for ngspice and Magic, because the machine's default kit may be another one. Set `PDK_ROOT` in your shell too if it is not set, because the commands below use it.

## Device fits

The fitter (tool/fit.tcl) sweeps one `sg13_hv_pmos` and one `sg13_hv_nmos` at each of the fifteen corners of the specification with the kit's cornerMOShv models, and fits the square law to each. You can run it alone:

    make fit

It runs the thirty sweeps in parallel, one ngspice thread each, on as many workers as the machine has cores (set `FIT_WORKERS=N` to use fewer). Each run gets its own folder under build/fit/run/, with its decks, the kit's .spiceinit, the sweep files and the ngspice logs. A line is printed as each fit ends.

The device geometry, the drain bias of the drive sweeps and every window are set in the `fit` block of spec/multiplier.tcl. The pMOS is fitted against its source-gate drive, so VT is a positive magnitude for both device types and the coefficients have the signs of the drive form of equation (18) of the reference. For each corner, build/fit/CORNER.tcl holds one block per device type:

| Key | Contents |
|---|---|
| `k`, `vt` | K in A/V2 and VT in V of Id = K (drive - VT)^2, fitted on the strong-inversion window (`fit window`, drive above VT) |
| `k_square` | K divided by W/L |
| `residual_pct` | RMS relative error of that square law over the window |
| `poly` | a0 to a5 of Id = K (a0 + a1 x + ... + a5 x^5), with x the drive above VT, fitted over `fit poly` |
| `poly_residual_pct`, `poly_worst_pct` | RMS and largest relative error of the polynomial over its range |
| `lambda` | lambda in 1/V at the fit length |
| `lengths` | K, VT, lambda and the square-law residual at the fit length and at each length of `fit lengths` |
| `caps` | the model's cgg, cgs, cgd, cdd, css, cjd and cjs in F at the fit geometry, at the lambda overdrive and the fit's drain bias |
| `well` | pMOS only: the area (F/um2), perimeter (F/um) and corner (F) terms of the kit's n-well diode at `fit well_bias` of reverse bias, solved from three drawn wells |
| `gmid` | rows of drive (V), current density (uA/um) and gm/ID (1/V), with gm taken from neighbouring sweep points |

Lambda comes from drain sweeps at `fit lambda overdrive` above each length's own VT, as the slope over the intercept of a straight line through the drain bias window. build/fit/report.md has one row per corner and names the corner of the highest VT, the lowest K and the largest residuals for each device type.

The fit stops with a non-zero exit and a message naming the corner and device when a sweep file is missing, a line of it is garbled, a sweep holds the wrong number of rows, a window holds too few points, the current flows the wrong way for the device type, the kit has no such corner or device, or an ngspice run fails or does not converge. Once one run fails, no further run is started. The fit files of the last run are deleted at the start, so a failed fit leaves no result behind.

## Sizing

The sizer (tool/size.tcl) reads the specification and the fits and sizes the whole cell. You can run it alone with `make size`. It writes three files to build/sizing/:

| File | Contents |
|---|---|
| sizes.tcl | W, L and finger count of every device, the width and total length of the two bias resistors (`w_res`, `l_res1`, `l_res2`) with their typical resistances, iref, and the overdrives x and y at the reference corner |
| predictions.tcl | for each corner: K, the conversion gain (`k_gain`, `gain_ua_v2`), x, y, VT, the supply current, the THD amplitude of V2d, the distortion ratio, the bandwidth, the offset and its parts (the core, the mirror, and each device group: M1, M2, M3, replicas and bias), the drain error and the slack of each condition, with the predicted area at the top |
| report.md | the design, a row of predictions per corner, the spans and worst corners against the specification rows and the aims, and every condition, budget, row or aim that the design misses |

The netlist writer takes every size from sizes.tcl, so the layout and the testbenches follow the sizer on the next `make`. The sizer works as follows:

1. Every core device and replica gets one geometry, and each replica is `sizing bias replica` fingers of a core device. Below each replica diode sits an rppd resistor of `sizing bias resistor segments` equal segments, which drops the share `sizing bias resistor share` of x (and of x + y) at the reference corner. The replica currents are fixed by iref, so the square-law part of x and y moves as 1/sqrt(K) from the reference corner to the others, while the resistor's part moves only with the rppd's sheet resistance and temperature.
2. Every condition is checked at every corner with the rppd at its best, typical and worst sheet resistance (234, 260 and 286 ohm/sq, from the kit): M3 and M2 in strong inversion (Vin - VT), M3 in saturation (V2 > 2Vin - VT), M1 on (V2 - Vin - VT) and M2 in saturation into the higher of the L and R nodes (V2 < vdd - V(drain) + VT), each with the margin of the specification. They are checked at the peaks of each corner's own THD drive, whose V2d amplitude gives an output swing of thd swing times the supply current. M2's saturation into the drain node keeps `sizing guard` beyond its margin in the sizer's model, because the simulated levels of V2 and the drain nodes differ from the model by up to about 20 mV on the schematic and by about 47 mV after extraction. With `sizing overdrives least` the sizer takes the least x + y that keeps every condition, then the largest x, because the core's offset grows with x + y. With `largest` it takes the largest sum.
3. The ratio of the two replica currents is rounded to whole finger counts of the bias nMOS, and x is moved along the rounded ratio by the same rule while it keeps every condition. iref is the current of the vcm1 replica.
4. W sets the worst corner's predicted supply current, K(4x^2 + 4y^2 + 2V1d^2 + V2d^2) plus the bias cell, to the supply budget.
5. The mirror takes its share of the offset budget and puts its diode node at VREF at the reference corner, so that the L and R nodes sit at one level there.
6. L is the shortest length on the grid whose fitted lambda keeps the output error from the difference of the L and R drain levels within its budget, and whose predicted offset (|mean| + 3 sigma from the kit's Pelgrom parameters) stays within the offset budget, both at every corner. L never passes the bandwidth bound, the longest length at which the least predicted bandwidth over the corners, less `sizing bandwidth_error` of itself, still meets the bandwidth row. Where the budgets need a longer core, L stays at the bound, and the report names the bound and lists the offset misses. Steps 2 to 6 are repeated until L and the finger counts settle.

Bandwidth, offset, area and distortion are predicted from the result and never chosen. The conversion gain 2K (`gain_ua_v2`, with `k_gain` its half) is that of the four convertors of the fitted polynomial at the full-scale grid corner, Iout(v1fs, v2fs)/(v1fs v2fs), because the K of the window fit (`k`, which the supply prediction uses) leaves out the curvature of M1 at y and falls up to 4.7 % under the simulated gain at 125 C. The bandwidth comes from a nodal model of the ac testbench, with gm from the gm/ID table, each device's charges from the fit, the M2 well capacitance and the wiring capacitance of each node from the committed wiring table spec/wiring.tcl, which `make wiring` writes from the extracted netlist after a layout change. The distortion ratio is the third harmonic over the fundamental of equation (18) with full differences at each corner's THD drive.

Every prediction is then held against its specification row and against the sizer's own aim in `sizing aims` at every corner: the supply current (whose aim is `budgets supply`), the bandwidth, the offset magnitude, the THD (100 times the distortion ratio) and the area, which is one figure for the whole design. The aims are tighter than the rows by the error that each prediction has shown against simulation, and the specification gives the reason for each. A miss of either is printed and listed in report.md with its corner, value, bound and shortfall, for example `size: ss_125: the offset of 13.03 mV is over the offset row's limit of 10 mV by 3.03 mV`, and the report says that every bound is met only when that list is empty.

The sizer stops with a message and a non-zero exit only on a missing or garbled specification or fit. Where no point keeps every condition, it takes the point of the largest least slack, writes the sizes, and prints each condition that is short of its margin with the shortfall, for example `size: tt_27: the saturation condition is short of its margin by 752.9 mV`.

## Testbenches

Each testbench is a plain ngspice deck in benches/. The decks drive the inputs differentially around the replica levels vcm1 and vcm2 and sink the output current through a 0 V sense source into rload and cload to vref.

| Deck | Analysis | Prints | Row |
|---|---|---|---|
| benches/supply.sp | DC sweep of V1d and V2d, each from minus to plus full scale in steps of half full scale (25 points) | `idd_ua`, the greatest VDD current over the sweep in uA, iref included | supply_current |
| benches/ac.sp | operating point, then AC from 1 Hz to 1 GHz with a unit source on V2d and V1d at full scale | `f3db_mhz`, the frequency in MHz at which the output current has fallen 3 dB from its value at 1 Hz (the DC gain) | bandwidth |
| benches/thd.sp | DC grid of the supply bench, DC sweep of V2d to find the amplitude whose output swing peak to peak is thd_swing times that supply current, operating points at both drive peaks, then a transient at thd_freq with V1d at v1fs: one period of settling and four kept periods at a thousandth of a period | `supply_ua`, `amplitude_v`, `swing_ua`, `thd_pct` from the ngspice `fourier` command, and from its post script `dft_thd_pct`, `dft_disagreement_pct`, `h3_ratio`, `predicted_ratio`, `distortion_ratio` and `sat_margin_mv` | thd, thd_stretch, thd_agreement, distortion_prediction |
| benches/offset.sp | operating points at V2d = v2fs: V1d = 0 and 10 mV, then secant steps until the load current is within 10 pA of zero (at most four); then the same search, from that V1d and 10 mV above it, on the output less its value at V2d = 0, with both V2d levels of each point from one sweep of V2d from v2fs down to 0 in quarter steps | `vos_mv`, the V1d in mV at which the load current is zero, and `vos_product_mv`, the V1d at which the output equals its V2d = 0 value (the product-term offset). The product-term search is informative, so when it stops it prints a line beginning `offset: product-term search stopped`, prints no `vos_product_mv` and leaves `vos_mv` and the run standing. It stops when the product term moves by less than 10 pA over the first 10 mV step (an output that V2d does not move), and when four secant steps leave it 10 pA or more from zero | offset |
| benches/levels.sp | operating point at zero input, each input at its replica level | `vcm1_v` and `vcm2_v`, the replica levels in V, and `idd_zero_ua`, the VDD current at zero input, iref included | none (characterisation) |
| benches/noise.sp | operating point and noise analysis at 1 kHz at zero input (V1d = V2d = 0), with the load current read through a 1 ohm current-controlled voltage source on the sense source | `out_pa_rthz`, the output current noise density in pA/rtHz without the load's own noise, and `load_pa_rthz`, the share of the load's thermal noise that passes the sense source | noise (stretch) |
| benches/feedthrough.sp | operating points at zero input and at V1d = v1fs, V2d = v2fs, then a DC sweep of V1d from minus to plus v1fs in twentieths of full scale at V2d = 0 | `v1_pct`, the greatest change of the output from its value at zero input over the sweep, in percent of the full-scale output (the output at v1fs, v2fs less the output at zero input) | feedthrough |
| benches/transfer.sp | DC sweep of V1d from minus to plus full scale in steps of a tenth of full scale, at nine V2d from minus to plus full scale (189 points), written to transfer.dat in the run folder | `gain_ua_v2`, G in uA/V2 of the least-squares fit Iout = G V1d V2d + c0 + c1 V1d + c2 V2d, and `gain_error_pct`, the magnitude of G - P in percent of P, the sizer's conversion gain for the corner | gain_prediction |
| benches/doubler.sp | transient with equal in-phase 1 kHz sines of amplitude v1fs on V1d and v2fs on V2d, one period of settling and four kept periods at a thousandth of a period, written to doubler_record.txt | from its post script `h2_error_pct`, the magnitude of H2 - K A1 A2 in percent of K A1 A2 with the sizer's K for the corner and A1, A2 the two amplitudes, and `fund_pct`, H1 in percent of H2 | doubler_h2_error, doubler_fundamental |
| benches/modulator.sp | transient with a 1 kHz triangle from minus to plus v1fs on V1d and a 20 kHz sine of amplitude v2fs on V2d, one period of the triangle for settling and one kept at a 0.5 us step, written to modulator_record.txt | from its post script `error_pct`, the greatest magnitude of Iout - 2K V1d V2d over the kept period in percent of 2K v1fs v2fs | modulator_error |

Both THD figures count harmonics 2 to 9 of thd_freq. The `fourier` command reads only the last period and resamples it, so the deck sets its grid to 1000 points (`fourgridsize`) and ten frequencies (`nfreqs`). The post script benches/thd_post.tcl takes a DFT of all four kept periods of the record that the deck writes (thd_record.txt, 4000 samples), prints `dft_thd_pct` and the relative difference of the two THD figures in percent (`dft_disagreement_pct`). `h3_ratio` is the third harmonic over the fundamental of that DFT and `predicted_ratio` the same ratio from equation (18) with full differences, evaluated at the amplitude that the deck reached with the sizer's fitted polynomial and X = y for the corner. `distortion_ratio` is the first over the second. `sat_margin_mv` is the least saturation margin of the twelve core devices at the two drive peaks, VSD - (VSG - VT) with the sizer's VT for the corner, from the node levels that the deck writes (thd_peak_high.txt, thd_peak_low.txt). The project's row sat_margin holds it at 50 mV or more, the saturation margin of the specification. Because the amplitude follows the swing and not the full scale, it passes v2fs at the 125 C corners.

The offset row is judged over 30 mismatch samples at each of the fifteen corners, as the mean less and plus 3 sigma, so `signoff run` runs the offset deck 450 times. A sample costs about nine operating points in one ngspice run, because the transfer is linear near V1d = 0 and each search lands in one or two secant steps. V1d is kept in its source rather than in a control variable, which holds only six digits, so that an offset of 100 mV or more is still found to 10 pA. The search stops with an error, and prints no figure, when the output does not move with V1d or the current is still over 10 pA after four steps. The feedthrough deck stops with an error when the full-scale output is under 1 nA.

The noise deck measures the multiplier at its bias point. Both input differences are zero, so the output current is zero and the load sits at vref. The bias cell's noise on vcm1 and vcm2 then reaches the four convertors alike and cancels at the output. The noise analysis of ngspice takes a voltage output, so the deck senses the load current with Hsense, a current-controlled voltage source of 1 ohm on the sense source, whose density in V/rtHz reads as A/rtHz. The figure holds the multiplier's own noise and not that of the load. The thermal noise current of rload circulates in the load itself, and only the share rload/(rload + Rout) passes the sense source, where Rout is the output resistance of the multiplier. The deck takes that share out in quadrature and prints it as `load_pa_rthz`, which is 2.0 fA/rtHz at tt_27 against 4.07 pA/rtHz for the load's own sqrt(4kT/rload). The M2 wells are left out, because their capacitance at node X has no effect at 1 kHz. With build/layout/wells.spice included, the tt_27 figure was the same to six digits. The deck stops with an error when the output carries no noise beyond the load's share.

On the extracted netlist the figure is 53.24 pA/rtHz at tt_27 and lies between 48.78 pA/rtHz (ss_125) and 56.39 pA/rtHz (ff_m40) over the fifteen corners (`signoff sim signoff/multiplier.toml noise` on noise 89db005). Flicker noise makes up most of it, because the knee of every core device lies above 1 kHz (85 kHz for M2 and M3, 195 kHz for M1 and 24 kHz for the mirror, from the model's `fknee` at tt_27 on the schematic). With V1d at full scale the tt_27 figure on the schematic rises from 53.35 to 59.52 pA/rtHz.

tests/noise.test holds the figure against a hand sum at tt_27 on the schematic. In each convertor the drain noise of M1 reaches the output at a gain of 1. The noise of M2 does not reach its own drain, because M3 feeds its source with a fixed current, but it moves node X by its current over gm2 and so reaches the output through M1 at gm1/gm2. The noise of M3 flows through M2 and moves node X as well, so it reaches the output at 1 + gm1/gm2. The mirror passes the noise of its output device at 1 and that of its diode at gmO/gmD. Each device adds its own density from its operating point in the PSP model, the thermal noise `sid` plus the flicker noise `sfl`/f^efo, where efo is 1.152 for the pMOS and 1 for the nMOS. gm comes from the same operating point. The sum is 53.44 pA/rtHz against the bench's 53.35 pA/rtHz, and the test asks for 2 %. Its thermal part is 9.03 pA/rtHz from `sid` and 7.58 pA/rtHz from the long-channel 4kT (2/3) gm, which leaves out the slope factor n = 1 + gmb/gm (`sid` is close to 4kT (2/3) n gm).

The figures of the transfer deck come from its post script, benches/transfer_post.tcl, which `signoff` runs after each run of the deck. It reads P from build/sizing/predictions.tcl, a Tcl dict by corner name whose entries hold `gain_ua_v2`, or from the file that the environment variable `OURSQ_PREDICTIONS` names. On a missing or garbled input the script prints no figure and exits with a message.

The full-scale inputs, the return level, the load and the THD drive (`v1fs`, `v2fs`, `vref`, `rload`, `cload`, `thd_freq`, `thd_swing`) are the corner parameters of the locked specification. `signoff` places them ahead of each deck as `.param` lines, so no testbench defines them. Each deck includes build/cells/bench_params.spice, which `make` writes from the sizes and which holds the reference current `iref`. The ac deck also includes build/layout/wells.spice, which only the layout step of `make` writes, so you must run the whole `make` before that bench. Without that file `signoff sim` stops with SIGNOFF ERROR, and `signoff run` fails the bandwidth row. The ac deck stops with an error if any node X sits below 1 V at its operating point, because a well diode would then hang on no net.

After `make`, this command runs one bench at one corner on the extracted netlist:

    signoff sim signoff/multiplier.toml ac --corner tt_27

It prints what the deck prints, the row that the figure feeds with its status, and the folder of the run. On the current design it gives the tt_27 bandwidth of the Results document (section Predicted and simulated figures):

    ac tt_27: f3db_hz=7.1612e+06, f3db_mhz=7.1612
    row bandwidth, met: 7.16117 MHz (at least 5) at tt_27
    Not a sign-off. Extracted netlists; runs in build/signoff/multiplier.sim.ac/spec

Add `--schematic` to run the bench on build/cells/multiplier.spice instead, which is quicker, and leave out `--corner` to run all fifteen corners. `signoff sim` is never a sign-off. It writes its own table.md and values.csv to build/signoff/multiplier.sim.BENCH/spec/, next to a folder for each corner with the deck as run (run.sp) and the ngspice log (run.log). Every run of a bench replaces the previous one.

## xschem views

cells/multiplier.sym is the multiplier's symbol for xschem, and cells/multiplier_tb.sch is a testbench built around it. The symbol carries the ten ports of the Ports table, with the inputs on the left, out on the right, vdd at the top, and vss and the bias pins iref, vcm1 and vcm2 at the bottom, the edge where the layout has them. It is of type subcircuit and instantiates `multiplier`. Its `spice_sym_def` attribute includes build/cells/multiplier.spice instead of holding a copy of the subcircuit, so a simulation from xschem always gets the sizes of the last `make`. With an `.include` in that attribute, xschem takes the order of the instance's pins from the `.subckt multiplier` line of the included file and matches them by name, so the instance follows the netlist writer if its port order changes. The symbol lists its pins in that same order, which xschem falls back on when it cannot read the file.

The testbench holds the transfer bench at one operating point. It contains the supply, the iref source, the load (the sense source Vsense and rload and cload to vref) and the sources Vd1 and Vd2, whose V1d and V2d reach the inputs through behavioral sources around vcm1 and vcm2, as in benches/transfer.sp. Vd1 and Vd2 sit at v1fs/2 and v2fs/2, and the control block prints the output current `iout` and the replica levels. The testbench loads the kit's typical models (`mos_tt` of cornerMOShv and `res_typ` of cornerRES) at 27 C and includes build/cells/bench_params.spice for iref. No bench of the project defines the corner parameters, so the testbench repeats the locked tt_27 values as `.param` lines for a stand-alone run. These lines must be updated by hand when the specification changes, and tests/xschem.test fails until they match.

xschem reads both files through the project's xschemrc, which reads the kit's xschem setup with `PDK=ihp-sg13g2`, adds cells/ to the symbol path and writes netlists to build/xschem/. Run `make` first, because both includes point into build/cells/. From the project root, this command opens the testbench (xschem also reads ./xschemrc on its own there):

    xschem --rcfile xschemrc cells/multiplier_tb.sch

This command writes build/xschem/multiplier_tb.spice in batch mode:

    xschem -n -s -q -x --no_x --rcfile xschemrc cells/multiplier_tb.sch

A batch run of xschem 3.4.7 ends with status 10 when it finds an error in the schematic, such as an overlapped instance or a missing symbol. To simulate the netlist, copy $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit into build/xschem/ and run `PDK=ihp-sg13g2 ngspice -b multiplier_tb.spice` there.

## Rows

The rows of the locked specification (signoff/multiplier.limits.toml) are supply_current, thd, bandwidth, offset, feedthrough, area, gain_prediction, distortion_prediction and thd_agreement, with the stretch rows thd_stretch and noise. signoff/multiplier.toml adds the project's own rows, which `signoff run` judges in the same way at every corner on the extracted netlist:

| Row | Figure | Bound |
|---|---|---|
| sat_margin | `thd.sat_margin_mv` | at least 50 mV, the saturation margin of the specification |
| doubler_h2_error | `doubler.h2_error_pct` | at most 15 % |
| doubler_fundamental | `doubler.fund_pct` | at most 1 % |
| modulator_error | `modulator.error_pct` | at most 2 % |

## Results

`signoff run signoff/multiplier.toml` empties build/signoff/multiplier/ and writes its results there:

| Path | Contents |
|---|---|
| report.json | `verdict`, the `figures`, and `checks[NAME].status` (pass, open, fail or n/a) with `checks[NAME].items[]`, each with `name`, `status` (pass or fail), `text` and, where signoff/pending lists it, `pending` |
| spec/table.md | a line for each row of the specification and each project row: the row's description, limit, worst value, unit, the corner of the worst value, least and greatest value, and status (met, missed or not measured) |
| spec/values.csv | every figure at every corner, with the netlist it was measured on |
| spec/BENCH/CORNER/ | the deck as run (run.sp, with the models, the corner parameters and the cells), the netlist of the cells and the ngspice log (run.log) |
| drc/, cells/multiplier/ | the scripts and logs of DRC, extraction and LVS |

With jq you can list the items of one check, for example:

    jq -r '.checks.spec.items[] | "\(.status) \(.name): \(.text)"' build/signoff/multiplier/report.json

The last line of `signoff run` is the verdict:

| Verdict | Meaning | Exit status |
|---|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge and says why | 0 |
| SIGNOFF OPEN | every failing item is listed in signoff/pending, so the block is not signed off | 0 |
| SIGNOFF FAIL | an item failed that signoff/pending does not list, or a row of signoff/pending has nothing failing under it | 1 |
| SIGNOFF ERROR | the configuration cannot be read | 2 |

Today the run ends in SIGNOFF PASS: every row holds at every corner and each of the four fault entries catches its fault. signoff/pending still holds the parts that are not built yet (the unbuilt: rows below), which no check judges, so the project is not released while they stand. A pending item is still run and printed, with its reason after `open:`.

signoff/pending holds a row for each open item, with its reason:

| Row | Meaning |
|---|---|
| multiplier:spec:ROW | the row ROW fails, with the figures and reason |
| multiplier:faults:NAME | the planted fault NAME is not caught by any check, and stands as a listed miss |
| unbuilt:PART | a part of the project that is not built yet, in a row of the project's own that no check judges |
| a row whose reason starts with `tool:` | signoff itself is wrong or cannot serve the design, as the reason describes, and a small check of the project's own stands in |

Remove a row as soon as nothing fails under it, because the run fails on a stale row.

The specification (signoff/multiplier.limits.toml) and the pending list are locked. The specification must equal its copy in ../shared/lock, and the project's pending list may drop or narrow the rows of the locked one and add only `tool:` rows. `signoff lock` compares them and ends in LOCK PASS or LOCK FAIL, and `signoff run` makes the same comparison as its lock check. On LOCK FAIL, never edit the locked files but refresh them:

    rsync -rl --exclude pending ../shared/lock/ .

## Layout

The layout generator (layout/multiplier.tcl) runs in Magic and takes every device's W, L and finger count from build/cells/multiplier.spice, so a change of the sizes reaches the layout on the next `make`. Each device is drawn with the kit's Magic device generator and placed in rows, from the bottom up:

| Row | Devices | Placement |
|---|---|---|
| b1, b2 | bias nMOS ND, N1 and N2 | units ND/2 N1/2 N2/2 ND/2 N1/2 N2/2 in b1 and N2/2 N2/2 N1/1 ND/1 in b2 (unit and finger count) |
| n1, n2 | mirror diode D and output device O | two-finger units D O D O in n1 and O D O D in n2, so the two rows are point-symmetric |
| x2 | M2 halves and the lower vcm2 replica | A B C D R D C B A, each unit in its own n-well tied to its source |
| p1, p2 | M3 quad with the vcm1 replica, M1 quad with the upper vcm2 replica | A B C D R D C B A in one n-well at vdd |

ND and N1 share a centroid. N2 has more fingers than ND and N1, and both rows start at the same left edge, so the centroid of N2 lies to the right of that of ND and N1.

Every row ends in one-finger dummies with every terminal on their supply. The dummies of row x2 sit in n-wells of their own at vdd. An ntap guard ring at vdd surrounds rows p1 and p2 in their n-well and continues round row x2, whose wells it encloses in an n-well frame 1.8 um (NW.b1) clear of them, so one ring at vdd encloses every pMOS. A ptap ring at vss surrounds the block, with ptap strips between the rows below.

Metal1 and metal2 connect the devices to horizontal metal3 tracks over the diffusion, and metal5 columns at the left of the rows join the tracks of one net across rows. Each input has a band of its own beyond the units of its row: the first input of a row (v1 in p1, v2 in x2) is contacted at the bottom of its units and runs below the row, the second (v1b, v2b) is contacted at the top and runs above it, so no gate stub of one input crosses the track of the other. In a band the input's metal3 track lies between two vss tracks, a vss metal2 plane lies under it with a slot round each gate stub and a vss line beside each stub up to its gate bar, and a vss metal3 bar closes its far end. Each band runs left to the block edge, and where the metal5 columns pass over it a vss metal4 plane lies between. A gate stub leaves its unit over the unit's own n-tap ring, which in row x2 is the well tie at the convertor's node X. Rows that carry an input are placed so that no metal5 column passes over an input unit.

Every port lies on the block edge, 0.3 um past the outer ring so that it also reaches past the ring's thick-oxide layer. The inputs are labelled on metal3 at the left end of their bands, and every other port on metal5 at the end of its column, which runs to the nearer of the bottom and top edges: iref, vcm1 and vcm2 at the bottom, out, vdd and vss at the top.

The two bias resistors are drawn as one block of straight rppd segments from the kit's generator, placed right of the rows above b1, with the poly of every segment starting on one line. The segments of the vcm1 resistor (A) and of the vcm2 resistor (B) are interleaved in pairs, A B B A A B B A and so on, so both resistors share a centroid, and a plain poly strip closes each end of the block. Each resistor enters at the bottom of its first segment, and its segments are chained at alternate ends, on metal1 between neighbours and on metal2 where a link passes over segments of the other resistor. With eight segments both ends of a resistor lie at the bottom of the block, and a metal4 column from each end reaches the nearest metal3 track of its net in the rows. The ptap strips that would run into the block stop short of it. Magic writes no EXTBlock over rppd, so the generator adds it as a mask hint of the top cell, 0.18 um beyond the poly of each segment (Rppd.d).

The generator stops before it draws anything, naming the device, on any size outside the bounds of the specification reader: a finger width of 0.3 to 10 um, a gate length of 0.64 to 10 um and 1 to 64 fingers. The gate length starts at 0.64 um, above the kit's least length, because the generator's gate stubs need it. A resistor segment must be 0.5 to 10 um wide, the bound of the specification reader, and at least 0.5 um long, the kit's least rppd length. The segments must form two series chains, from the drain of the vcm1 replica to that of N1 and from the lower vcm2 replica to N2, whose inner nodes join nothing else. It also stops when a unit in a row with input bands has a terminal on vss, whose track would lie in a band, and when the middle tracks of a row reach the gate bars of its units contacted at the top, which happens for fingers too short to carry them. The GDS is written under a temporary name and renamed only once it is complete, so a Magic run that is stopped part way leaves no build/layout/multiplier.gds behind.

The extraction gives no well capacitance, so the generator also writes build/layout/wells.spice with one instance of the kit's n-well diode (ddnwpsub) per drawn M2 well, sized from the drawn rectangle. The ac testbench includes it at node X of each convertor.

The generator is the multiplier's floorplan, layout/multiplier.tcl, on top of a layout library in layout/lib/. The floorplan holds the multiplier's own facts (its cells and device names, the contents and patterns of the rows, the nets and the ports) and draws the block in steps, while the library holds no fact of the multiplier, so another block can be drawn from it with a floorplan of its own. The Makefile names every library file, so a change to any of them draws the layout again.

| File | Contents |
|---|---|
| rules.tcl | grid, track and column pitches and widths, snapping and rectangles |
| netlist.tcl | SPICE reader, flattening and the device and resistor bounds |
| cells.tcl | unit cells from the kit's generator with the gate contacts below or above, their cache and placement |
| rows.tcl | units, rows, gate contact sides, track and band geometry and placement |
| routes.tcl | row wiring, input zones, metal3 tracks, metal5 columns, port ends and port labels |
| shields.tcl | the shield tracks, plane, stub lines and end bars of each input band, and the metal4 planes under the columns |
| resistors.tcl | rppd chains, the block's plan, placement, links and EXTBlock |
| rings.tcl | tap bars, rings, strips and their via stacks |
| checks.tcl | check of the written GDS |

`make render` draws build/layout/multiplier.png at 20 pixels a micron with the kit's layer colours (layout/render.py, in KLayout). The block is 134.9 x 83.6 um. Read from the bottom, it shows the ptap ring at vss round the block, the two bias rows, the two rows of the large mirror devices, each row between ptap strips, and the n-well of the pMOS rows with its vdd ring: row x2 with its eleven separate wells in the lower frame, rows p1 and p2 above it. The input bands run left from rows x2 and p1 to the left edge, and the column trunk runs up the left side under the labels of out, vdd and vss at the top edge. The rppd block stands at the bottom right beside the mirror rows, with its metal4 columns up to the tracks it joins. The n-well reaches as far right as row x2, which is the widest row, so the region right of rows p1 and p2 (about 35 x 30 um) is n-well with nothing in it. The render is not committed.

To look at the layout in KLayout with the kit's technology and layer colours, run from the project's root:

    klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/layout/multiplier.gds

To open it in Magic, load the kit's startup file with `-rcfile`:

    magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build/layout/multiplier.mag

The path names the kit in full rather than through `$PDK`, because your shell's `PDK` may name another kit (the Makefile sets `PDK=ihp-sg13g2` only for its own recipes). Without `-rcfile` Magic loads no IHP technology. Both views are written again whenever the layout is generated, so change the generator or the specification rather than the drawn layout.

### Layout check

`make layout-check` runs the layout check (tool/layout_check.py) on build/layout/multiplier.gds, and `make test` runs it after the unit tests. It reads the GDS in KLayout and extracts its connectivity flat, with the gate, n-tap and p-tap layers derived as in the kit's KLayout LVS deck. It has four parts, and it fails when any of them fails:

| Part | Passes when |
|---|---|
| well | every pMOS gate lies in a hole of a merged n-tap ring on vdd |
| substrate | every MOS gate and poly resistor body lies in a hole of a merged p-tap ring on vss |
| centroid | in each of the M3, M2 and M1 quads, no two convertors' gate-area centroids lie more than 0.05 um apart |
| shield | every input's metal has vss metal beside it and no other net crosses it without vss between |

A ring counts only where its diffusion is closed, so a gap of any width in the tap opens it even when metal1 bridges the gap. Node X of a convertor is the one net on a source or drain of both a pMOS gated by its first input and a pMOS gated by its second. M3 and M2 are the pMOS gated by those inputs with X on a source or drain, and M1 is the pMOS gated by X. The centroid part fails when X or one of the three devices is missing, or when the matching gates have more than one set of source and drain nets. It also prints each convertor's RMS spread of gate area about its centroid, which it does not judge.

The bound of 0.05 um is ten grid steps. The generator places the units of a quad symmetrically, so their centroids coincide to the grid, and a threshold gradient of 1 mV/mm would give 0.05 uV across 0.05 um, far under any mismatch.

The shield part measures, for each input and metal layer, the length of input metal edge that has no vss metal of the same layer facing it within 0.6 um. It leaves out the part within 1 um of the input's own gates and the part on the block boundary, which is the port's opening. It lists every crossing with another net's metal on an adjacent layer and every overlap with another net two or more layers away that no vss metal in between covers. A crossing of the n-tap ring round the input's own unit, whose hole holds gates of that input only, is the unit's well tie: it is counted and printed apart and does not fail. Any unshielded length, crossing or overlap fails the part.

Give the options as name=value words:

    $PYTHON_EXE tool/layout_check.py gds=build/layout/multiplier.gds inputs=v1,v1b,v2,v2b shield=vss well=vdd substrate=vss convertors=v1:v2,v1b:v2,v1:v2b,v1b:v2b bound=0.05

Under `klayout -b -r tool/layout_check.py` give each option as `-rd name=value`. The Makefile uses `$PYTHON_EXE` when it is set and klayout otherwise. Add `checks=well,centroid` to run some of the parts only. The script prints what it measured and ends with `layout check PASS` or `layout check FAIL`. It fails with a message on a missing or unreadable layout, an unknown option, a missing option of a part, a net label that the layout lacks and a part that finds nothing to check.

Five deliberate test bugs in tests/faults plant layout faults that the check must catch, each in the generator: ring_removed (no vdd ring round the pMOS rows), ring_gap (a 0.21 um gap, the least Activ space, in the ring left of row x2), shield_removed (no vss track above the v2b track), shield_short (that vss track starts 1 um further from the block edge) and centroid_moved (one unit of M3 of convertor A 0.11 um to the right, which moves that device's centroid 0.055 um). tests/faults.test draws each in a scratch copy and runs `make layout-check` there, which must fail with the expected message. The fault entries ring_removed and shield_removed of signoff/multiplier.toml plant the first and third in `signoff run`, rebuild the layout and run `make layout-check`.

### LEF

`make` writes the LEF abstract build/lef/multiplier.lef from the drawn cell with Magic's `lef write -hide` (layout/lef.tcl). It is a CLASS BLOCK macro of the block's size, with each port as a PIN on the metal where the layout labels it at the block edge (the inputs on Metal3 at the left edge, the other ports on Metal5 at the bottom or top edge), with its direction and use (vdd as power, vss as ground), and the rest of the metal of each layer as obstructions. A router or a floorplanner of the open flow reads it, for example OpenROAD with `read_lef build/lef/multiplier.lef`. `signoff run` judges it in its lef check.

### LVS with the kit's KLayout deck

`make lvs-klayout` matches build/layout/multiplier.gds with the kit's KLayout LVS deck (libs.tech/klayout/tech/lvs/run_lvs.py, run by tool/klayout_lvs.tcl into build/lvs_klayout), and `make test` runs it after the layout check. The deck reads a kit device as a device only from an M card (MOS) or an R card (rppd), and takes an X card for a call of a subcircuit that the netlist does not define. The netlist writer therefore writes a second form of the schematic, build/cells/multiplier_klayout.spice, with every kit device as an M or R card and the project's own cells still called by X cards. Magic, netgen and `signoff` read build/cells/multiplier.spice, whose X cards call the kit's device subcircuits as ngspice needs them. The deck exits 0 on a mismatch too, so the script reads its summary and fails unless the status is PASS. The deck compares device widths and lengths, but it matched a schematic that left vcm2 out of the top cell's ports, so the script also compares the pins of the top cell in the deck's extracted netlist with the ports of the schematic.

The kit's rppd generator centres each segment's body on its origin and so draws its length on the 10 nm grid. The netlist writer snaps each bias resistor segment to that grid (20.26 um where the 5 nm grid gave 20.265 um and Magic drew 20.27 um), so the schematic and the layout carry the same resistor. netgen had matched the two within its tolerance, while the KLayout deck found the 0.04 um difference of the vcm1 resistor.

### Wide-line spacing measure

`make wide-metal` runs the wide-line spacing measure (tool/wide_metal.py) on build/layout/multiplier.gds, and `make test` runs it after the latch-up measure. It reads the GDS in KLayout, flattens it and measures the kit's wide-line spacing rules on every metal layer. A line is wide where it is wider than the rule's width, and a space counts where a neighbour faces a wide part over a parallel run longer than the rule's run:

| Rule | Layers | Wider than | Run over | Least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M1.f to M5.f | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The rule names are those of the kit's KLayout DRC deck, and TopMetal1 has no such rule. The wide parts are found by shrinking the metal by half the width and growing it back, as the kit's deck does, so a line exactly as wide as the bound is not wide, and only the part of a line that is wide counts towards the run. The space and run are measured between facing parallel edges, and the neighbour may be wide or narrow.

Give the layout as a name=value word, as for the layout check:

    $PYTHON_EXE tool/wide_metal.py gds=build/layout/multiplier.gds

Under `klayout -b -r tool/wide_metal.py` give it as `-rd gds=PATH`. For each rule the script prints the number of wide parts and the least space beside them with its place, or that the layer has no wide line, and then every violation with its space, run and place, which is the middle of the facing edges. The least space is searched up to 1 um beyond the rule's space, so a rule whose wide parts have no neighbour that close prints `no space under` that reach. The script ends with `wide metal check PASS` or `wide metal check FAIL` and exits non-zero on a failure. It also fails with a message on a missing or unreadable layout, an unknown option and a layout without metal.

On the current block every rule passes. The least space beside a wide line is 0.250 um on metal2 (M2.e) and 0.720 um on metal1 (M1.e), the four wide metal4 parts have no neighbour within 1.24 um over a run above 1 um, and metal3 and metal5 carry no wide line, because their tracks and columns are 0.3 um wide. The block has no TopMetal2.

The measure follows the rule text of the specification where the kit's deck differs from it:

- The deck runs TM2.bR only as a recommended rule (on by default in run_drc.py, off with `--no_recommended`) and leaves inductor areas (IND, 27/0) out of it. The measure holds every TopMetal2 line to it.
- The deck checks the separation of all metal of the layer from its wide parts with shielding, and the metal edge that lies on each wide edge shields it. Two wide lines facing each other are therefore not flagged. The measure takes the space check of the whole layer and keeps the edge pairs that run along a wide part, so it flags them.
- The deck's messages give half the width (for example "wider than 0.15 µm" for M1.e), while its check uses the full width.

To compare the two, the case generator of the tests draws a planted case, its passing twin and three wide lines:

    $PYTHON_EXE tests/cases/wide_metal_cases.py case=kit spaces=0.23,4.9 gds=kit_fail.gds
    $PYTHON_EXE tests/cases/wide_metal_cases.py case=kit spaces=0.24,5.0 gds=kit_pass.gds
    $PYTHON_EXE tests/cases/wide_metal_cases.py case=stack spaces=0.22,0.23 gds=stack.gds
    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=kit_fail.gds --run_dir=run_kit_fail --no_feol --no_density --mp=1

The last command was run on each layout, with its --path and --run_dir changed, in KLayout 0.30.8. kit_fail holds a metal3 line 0.40 um wide with a 0.2 um line 0.23 um from it over 1.1 um, and a TopMetal2 line 5.1 um wide with a 2 um line 4.9 um from it over 51 um. The deck flags M3.e and TM2.bR once each there and nothing else, and the measure flags the same two. On kit_pass, the same layout at 0.24 and 5.0 um, neither reports a violation. On stack, three metal3 lines 0.40 um wide and 3 um long, 0.22 and 0.23 um apart, the deck reports no violation while the measure flags M3.e twice, for the shielding described above. On a metal3 line 0.2 um wide that is 0.40 um wide over the first 1.1 or 0.9 um of a 4 um run beside a narrow line at 0.23 um (`case=partly wide=1.1 space=0.23` and `wide=0.9`), the deck and the measure both flag M3.e on the first and pass the second.

### Latch-up measure

The kit's rule LU.b asks that every part of an N+ area outside an n-well lie within 20 um of a substrate tie. `make latchup` runs the latch-up measure (tool/latchup.py) on build/layout/multiplier.gds, and `make test` runs it after the KLayout LVS. It reads the GDS in KLayout, flattens it and derives the layers as the kit's KLayout DRC deck does:

| Layer | Derivation |
|---|---|
| p-well | the layout's extent less NWell, PWell:block and the 1 nm seam along the edge of DigiSub |
| N+ area | Activ less pSD and nSD:block, inside the p-well |
| substrate tie | Activ with pSD, inside the p-well |

The deck leaves out no thick-oxide or resistor layer and keeps the gate area in the N+ area, and the measure does the same, so the thick-oxide nMOS of the multiplier are measured in full.

For each merged N+ area the measure searches, to one database unit, the least radius by which the ties must grow to cover the area. The ties grow by the rectangles along their edges and a 256-corner disk at each corner. The corners and the centre of the last uncovered remainder are then measured exactly against the tie edges, so the largest distance is Euclidean and right to 0.005 um up to 40 um. The measure prints each area's largest distance with its point and the nearest tie point, and then the largest over the layout:

    $PYTHON_EXE tool/latchup.py gds=build/layout/multiplier.gds

Under `klayout -b -r tool/latchup.py` give each option as `-rd name=value`. The limit is the option `limit`, 20 um by default. An area whose largest distance is over the limit fails, and the run ends with `latchup check PASS` or `latchup check FAIL`. It fails with a message on a missing or unreadable layout, an unknown option, a limit that is not a positive number, and a layout with no N+ area outside an n-well or no tie. On the built multiplier it finds 26 N+ areas, all in the bias and mirror rows, and a largest distance of 4.975 um at (7.332, 13.865) um, midway between the ptap strips below and above mirror row n1.

The kit's deck flags an N+ polygon under LU.b only when no part of it comes within 20 um of a tie, so it judges the nearest part of each polygon, while the specification asks for every part. Its table latchup, which holds LU.b alone, was run on cases of the test generator (the 1 um wide N+ strip of case `gap` beside a 2 um tie, and the L of case `parts`), each drawn and checked as follows for the 20.1 um strip:

    $PYTHON_EXE tests/cases/latchup_cases.py case=gap reach=20.1 gds=gap_20.1.gds
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=gap_20.1.gds --topcell=cases --table=latchup --run_dir=drc_gap_20.1 --density_thr=1 --mp=1

The block was checked the same way with `--topcell=multiplier`.

| Case | Nearest and farthest N+ point from the tie (um) | Kit deck | Measure |
|---|---|---|---|
| gap reach=19.9 | 18.9, 19.9 | clean | PASS, 19.900 um |
| gap reach=20.1 | 19.1, 20.1 | clean | FAIL, 20.100 um |
| gap reach=20.9 | 19.9, 20.9 | clean | FAIL, 20.900 um |
| gap reach=21.1 | 20.1, 21.1 | LU.b, one marker | FAIL, 21.100 um |
| parts reach=20.1 | 1.0, 20.1 | clean | FAIL, 20.100 um |
| build/layout/multiplier.gds | | clean | PASS, 4.975 um |

The deck and the measure therefore disagree on the 20.1 um case, where the strip's near edge lies within 20 um of the tie and its far edge beyond, and on the L, whose near arm is tied. Both agree on the 19.9 um case and wherever the nearest part of an area is past the limit. The measure keeps to the specification's wording and is stricter than the deck.

## Tests

`make unit` runs the unit tests (`tclsh tests/all.tcl`), which read their inputs from tests/cases/. Each file of tests/ reports its tests as they run, and the last line gives the count of passed and failed tests.

tests/fit.test fits synthetic sweeps of known K, VT and a2 to a5, given once as an nMOS sweep and once as a pMOS VGS sweep, and expects them back within 1e-6. It also reads the fits that `make fit` wrote, and compares the tt_27 fit of each device type with a second ngspice run of one device at one bias (tests/cases/fit_point_pmos.sp and fit_point_nmos.sp): K (drive - VT)^2 at 0.35 V above VT within 5 % of the simulated drain current, and gm/ID of the table within 1 % of ngspice's gm over the drain current. `make unit` therefore runs the fit first.

tests/thd.test checks the DFT of the post scripts on synthetic records against hand values, the THD post script's figures, refusals and saturation margins, and the distortion prediction at tt_27 worked out from a4, a5 and X. tests/modulation.test does the same for the doubler and modulator post scripts.

tests/size.test checks equation (18) against the four-convertor sum of the fitted polynomial, each convertor condition 0.1 mV either side of its margin, the sizer's picks in both orders and its refusals, and one offset sensitivity against a simulation with a 1 mV shift on one M3 gate. It works out the overdrive scale, the bias ratio, iref and the series resistors from their formulas in the test, holds the bandwidth bound on the core length with the row raised just past its figure, and runs the overdrive rule both ways. The resistance of the design's vcm1 resistor must match an ngspice run of its eight rppd segments within 3 %, and the heads of those segments within 2 %.

tests/benches.test runs each testbench on stub multipliers whose output is a known function of the inputs. The offset deck must find the zero of a bilinear stub and of its product term, and the feedthrough deck the greatest change at either end of the sweep, and both must refuse a stub whose output does not move. The ac deck must take its edge from the DC gain on a stub whose gain falls to 0.9 through a pole-zero pair near 20 kHz ahead of a pole at 5 MHz (3.937 MHz; the sweep from 10 kHz that the deck used before read 4.172 MHz), and the levels deck must give the stub's replica levels and supply current within 0.01 %. The offset deck must also print `vos_mv` and no `vos_product_mv`, and end without an error, for a stub whose output does not depend on V2, for one whose product term moves 9 pA over the first 10 mV step, and for one whose product term has a triple zero that four secant steps do not reach, while a product term moving 11 pA is searched to its zero at 100 mV. The noise deck must give the thermal noise current of a 1 Mohm output resistor that passes into the load, and the share of the load's own noise that passes the other way, both within 1 %. It must keep a 1 ohm output's noise under a load share 32 times larger, give the faint noise of a 1e15 ohm output, and refuse a stub with nothing on its output.

The two feedthrough stubs with a square term set reltol to 1e-6. At the default of 1e-3, ngspice accepts the first Newton step from the previous sweep point wherever its error (10 uA/V2 times the 20 mV step squared, 4 nA) is under reltol times the output, so the rising stub came out 0.11 % low at the top three points. On the extracted multiplier the feedthrough bench gave the same `v1_pct` to five digits at all 15 corners with reltol at 1e-3 and at 1e-6 (`signoff sim` of the feedthrough bench on main eea24c7, the second run with `reltol=1e-6` added to the [spice] options of a scratch copy of the configuration).

tests/noise.test runs the noise bench at tt_27 on the schematic and holds `out_pa_rthz` within 2 % of the hand sum of the Testbenches section, and checks the gains of that sum on made-up values.

tests/offset.test holds the two decks against second simulations at tt_27 on the schematic: the secant offset and product-term offset of one mismatch sample against a DC sweep of the same sample in 0.1 mV steps, within 0.01 mV, and the feedthrough against separate operating points at a reltol of 1e-6, within 2 %. tests/mc.test checks the script of `make mc-full`, which also reads the product-term offset from every sample log and fails, naming the sample and the search's reason, when one lacks it. Its case for a run that judges no offset row runs `signoff sim` on tests/cases/mc_no_offset_row.toml, a configuration with the offset bench and no offset row.

tests/layout_check.test draws small layouts at test time with tests/cases/layout_check_cases.py and runs the layout check on them: closed, cut, mislabelled and missing tap rings, quads with one or two devices moved 0.04 and 0.06 um either way along x and y against the bound of 0.05 um, a missing and a duplicated device, a missing and a garbled layout file, a missing label, shield cases with vss 0.59 and 0.61 um from the input, an input end on the layout's edge and the same end with another shape beyond it, and a gate stub over the n-tap ring of its own unit and over a ring that also holds another net's gate. It also runs the check on build/layout/multiplier.gds, which must pass, and the render on the block and on a missing layout.

tests/klayout_lvs.test runs `make lvs-klayout`'s script on the built block, which must match, and on schematics with M1 33 um wide, with ND 0.05 um longer and without vcm2 among the top cell's ports, on a missing schematic and on a text file in place of the layout, each of which must fail. tests/netlist.test checks the second form (kit devices as M and R cards, subcircuit calls kept, an unknown model refused) and that every resistor segment lies on the 10 nm grid. tests/faults.test also draws tests/faults/mirror_gate_open.patch in a scratch copy and runs the KLayout deck on it, which must fail.

tests/wide_metal.test draws small layouts at test time with tests/cases/wide_metal_cases.py and runs the wide-line spacing measure on them. Each case is a wide line beside a narrow one just inside and just past a rule: metal1 at 0.21 and 0.22 um, metal3 at 0.23 and 0.24 um, metal2 plates 10.1 um wide at 0.59 and 0.60 um and TopMetal2 at 4.9 and 5.0 um. A line exactly as wide as the bound and a run just under it pass at the space that fails otherwise. A metal3 line that is wide over only 1.1 or 0.9 um of a 4 um run at 0.23 um must fail and pass. Three wide metal3 lines with spaces of 0.22 and 0.23 um, drawn in both orders, must give the least space of 0.22 um. A missing and a garbled layout file, an unknown option and a layout without metal must fail. It also runs the measure on build/layout/multiplier.gds, which must pass, and prints each rule's least space.

tests/latchup.test draws its cases at test time with tests/cases/latchup_cases.py and runs the latch-up measure on them: an N+ strip whose far edge lies 19.9, 20.1 and 20.9 um from the tie, the middle of a strip between two ties 39.8 and 40.2 um apart, a box off the corner of the tie at 18.439 um, an L of a near arm and a far arm at 20.1 um drawn in both orders, turned by 180 degrees and split in two areas, an area near the second of two ties, areas in an n-well, under PWell:block and under nSD:block far from the tie beside one near it, a strip out to 30 um whose part beyond 19.9 or 20.1 um lies in an n-well, a layout with no tie and one with no N+ area, a missing and a garbled layout file, an unknown option and a garbled limit. It also runs the measure on build/layout/multiplier.gds, which must pass.

tests/faults.test applies tests/faults/core_pmos_wide.patch to a scratch copy, first with `--dry-run`, writes the netlists there from the built sizes and checks that M1 of XA is 1.3 times w_core within 1 % on an even finger count while every other device keeps its size. A missing patch fails the test.

`signoff run` also plants the deliberate test bug tests/faults/vt_sign.patch, which flips the sign of VT in the sizer's M3 saturation condition, in a copy of the project and runs `make` there. The entry vt_sign asks the bandwidth row to catch it, and vt_sign_modulator the modulator_error row. The patched sizer finds no overdrives that keep every condition and writes its least-violating point, a 68.08/10.0 um core at x = 0.144 V, whose bandwidth falls to 3.2 to 4.9 MHz at seven of the fifteen corners. The Results document, section Planted faults, works the fault out from the sizer's equations and records three attempts at a design that the bandwidth or supply row catches.

The deliberate test bug tests/faults/core_pmos_wide.patch widens M1 of convertor XA by 30 %. XA gets a subcircuit of its own (vi_convertor_wide), the netlist writer derives its width and finger count from the sizes, and the layout generator takes that subcircuit as a convertor too, so the schematic and the layout carry the same wider device and still pass DRC and LVS. The entry core_pmos_wide_feedthrough asks the feedthrough row to catch it, and core_pmos_wide_offset the offset row, which runs its 450 samples once more on the patched copy.

The deliberate test bugs tests/faults/mirror_gate_open.patch and tests/faults/contact_space.patch plant two layout faults in the generator's library. The first leaves out the via2 from the gate stub of one unit of the mirror output device, so that unit's gate floats, and the entry mirror_gate_open asks LVS to catch it. The second draws a second via1 0.16 um beside the via stack where the first supply column meets its tap bar, under the kit's Via1 space of 0.22 um (V1.b), and the entry contact_space asks DRC to catch it. Both entries rebuild only the layout (`make layout`), because the extraction in `make` stops on an LVS mismatch. tests/faults.test applies each patch to a scratch copy and checks that the patched generator draws the bug.

`make mc-full` runs the offset row with 500 samples on the extracted netlist at tt_27 and at the corner whose 30-sample figure lies farthest from zero in the values.csv of the last `signoff run` (set `MC_FROM=PATH` to read another). It writes build/mc_full/report.md and keeps each corner's table.md and values.csv beside it. The report also gives the product-term offset's mean less and plus 3 sigma, read from the `vos_product_mv` line of every sample log. It takes about four minutes on 8 cores and is not part of `make test`.

`make mc-groups` runs the offset row on the schematic at tt_27 and ss_125 once for each device group (M1, M2, M3, the replicas and bias with the bias resistors, the mirror) with the kit's mismatch switched off (`mm_ok=0`) on every device outside the group, and once with every device mismatched. It uses 200 samples per run (set `GROUP_SAMPLES=N`), writes build/mc_groups/report.md with each group's 3 sigma beside the sizer's `offset_m1_mv`, `offset_m2_mv`, `offset_m3_mv`, `offset_bias_mv` and `offset_mirror_mv`, and is not part of `make test`.

tests/xschem.test netlists the testbench in batch mode with `--rcfile xschemrc` and an empty home folder. The nets of the multiplier instance must follow the `.subckt multiplier` line of build/cells/multiplier.spice, and the symbol must list its pins in that order. Two copies of the symbol are written at test time and placed ahead of cells/ on the symbol path: one with the pin lines of v1 and v1b exchanged, which must still netlist in order, and one whose pins v1 and v1b trade places, which the pin-order check must catch. A netlist with nine nets on the instance, one without the instance and a missing netlist must fail. The testbench's `.param` lines must equal the locked tt_27 values. Finally the netlist runs in ngspice, and its output current at V1d = v1fs/2 and V2d = v2fs/2 must be within 0.1 % of an operating point of the transfer deck that `signoff sim` wrote on the schematic at tt_27.

tests/misses lists the tests that fail and stay in, each with its reason. tests/all.tcl counts them apart from the failures, prints each with its reason, and fails when a listed test passes or does not run.

`make case-probe WORKERS=6` checks the tests themselves. It removes each file of tests/cases/ in turn from a copy of the project and runs the unit tests again, which must then fail, and it lists every case whose removal leaves the suite green. It is not part of `make test`.

## Files

| Path | Contents |
|---|---|
| spec/multiplier.tcl | specification in Tcl dict form: corners, load, full-scale inputs, margins, the fit settings, the THD drive and the sizer settings |
| tool/ | specification reader, device fitter, sizer, netlist writer, wiring table writer, the Monte Carlo scripts of `make mc-full` and `make mc-groups` and the runner of the kit's KLayout LVS deck (Tcl), and the layout check, the latch-up measure and the wide-line spacing measure (KLayout Python) |
| cells/ | netlists of the convertor, mirror, bias cell and top, with sizes as parameters, and the xschem symbol and testbench of the multiplier |
| xschemrc | the project's xschem setup, on top of the kit's |
| layout/ | Magic layout generator, the multiplier's floorplan (multiplier.tcl) on the layout library (lib/), which reads the built netlist |
| benches/ | ngspice testbenches (supply, ac, offset, feedthrough, levels, noise, transfer, thd, doubler, modulator), their post scripts and the procedures they share (post.tcl) |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests (`tclsh tests/all.tcl`) and their cases |
| doc/ | design review and results |
