Design review
=============

The findings below come from the design review of the plan and from a second list of cases drawn from the plan and the specification. Each finding is listed with the fix that the design carries and the test or run that covers it. Where a later part of the project will cover a finding, the part is named and its row stays in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Fixed input levels can't hold M3 of convertor D in saturation over the corners, because the threshold moves from 0.47 V (ff, 125 C) to 0.77 V (ss, -40 C) and the V2 swing of the THD row grows with the corner's current.
     - high
     - A replica bias cell on pin iref sets vcm1 and vcm2 (cells/bias.spice), and each replica is one finger of a core device. The sizer (tool/size.tcl) works in overdrives and checks the four conditions, M1's on-condition included, at every corner's own THD drive and over the full-scale grid.
     - In tests/size.test, size-condition-* put each condition 0.1 mV either side of its margin, and size-built-conditions holds every slack of the sized design at or above its margin at all fifteen fitted corners. The thd testbench prints the least saturation margin of the core devices at the drive peaks (sat_margin_mv), and the project's row sat_margin holds it at 50 mV or more at every corner after extraction. thd-post-margin and thd-margin-orders test that figure.
   * - 2
     - Equation (18) converted to half differences predicts a fundamental four times too small.
     - high
     - Equation (18) is used with full differences. The fitter fits a0 to a5 from 0.05 to 1.2 V above VT (the `fit poly` range of the specification), which reaches past an estimated largest M1 overdrive of about 1 V under the THD drive at the hot corners.
     - size-eq18-square and size-four-square hold equation (18) and the four-convertor sum of a pure square law at 2K V1d V2d, size-eq18-sum holds equation (18) equal to the four-convertor sum of the tt_27 polynomial, and size-distortion-sum holds the predicted distortion ratio equal to the third harmonic of that sum. The THD amplitudes of the sizer (0.29 to 0.51 V of V2d, so M1 overdrives up to about 1.09 V at ss_125) stay within the fitted range of 1.2 V. In tests/thd.test, thd-post-prediction works the ratio out from the tt_27 a4, a5 and X and holds the thd post script's value to it, and thd-post-ratio holds distortion_ratio to the simulated over the predicted ratio. The distortion_prediction row holds it between 0.5 and 2 at every corner after extraction.
   * - 3
     - The supply formula left out the signal term K(2V1d\ :sup:`2` + V2d\ :sup:`2`).
     - high
     - The sizer sets W so that the four-convertor sum plus the bias cell meets the supply budget at the worst corner.
     - In tests/design.test, design-supply-formula works the sum out from the sizer's K, x, y and bias fingers and holds the sizer's figure to it, and design-supply holds the supply testbench at tt 27 C within 5 % of it. size-built-supply holds every corner's prediction within the budget.
   * - 4
     - The planted VT-sign fault had no solution, so the patched sizer exited and no catch was counted.
     - high
     - The sizer exits non-zero only on a missing or garbled input, and otherwise writes the point of the largest least slack and prints each condition that misses its margin.
     - size-command-least-violating runs the sizer on margins out of reach and expects sizes, a listed miss and exit status 0. The fault entries vt_sign (bandwidth row) and vt_sign_modulator (the modulator_error row) plant the flipped sign, and both catch it (see Planted faults below).
   * - 5
     - The starting point gave 10.9 mV of offset (3 sigma), over the 10 mV row.
     - high
     - The sizer sizes the mirror for half of the offset budget with at least 600 um\ :sup:`2` per device, and takes the shortest core length whose predicted offset fits the budget. See the note below.
     - The sizer predicts the offset from the kit's Pelgrom parameters and the sensitivities of the square-law circuit, and takes the shortest L that keeps it within the offset budget at tt 27 C. size-offset-sensitivity compares one M3 sensitivity with a simulation. The offset testbench (benches/offset.sp) measures the row with 30 samples at every corner, and the row is missed at the four 125 C corners other than ff_125 (multiplier:spec:offset in signoff/pending, Results document, section Offset and feedthrough).
   * - 6
     - With the mirror diode on L the output has the wrong sign.
     - medium
     - The mirror diode sits on R and L feeds the output directly (cells/multiplier.spice).
     - tests/design.test checks the sign of Iout at one DC point against 2K V1d V2d.
   * - 7
     - Fitting the pMOS against VGS flips the signs of a3 and a5.
     - medium
     - The fitter (tool/fit.tcl) fits the pMOS against its source-gate drive and keeps VT as a positive magnitude.
     - In tests/fit.test, fit-square-pmos, fit-poly-known-pmos and fit-poly-whole-pmos fit a synthetic pMOS VGS sweep of known K, VT and a2 to a5 and get them back with their signs, and fit-pmos-equals-nmos holds that fit equal to the fit of the same current given as an nMOS sweep. The fitted pMOS a3 is positive at every corner (Results, section Device fits).
   * - 8
     - The locked row multiplier:* lets a met row be listed again.
     - medium
     - The project's pending list is narrowed to the rows that still fail.
     - The lock check of every sign-off run.
   * - 9
     - Magic's extraction leaves out the M2 well capacitance at node X.
     - low
     - The ac testbench adds the kit's n-well diode at each M2 well, sized from the drawn well (second review, case 1).
     - The bandwidth row at all fifteen corners on the extracted netlist.

Core length and offset
~~~~~~~~~~~~~~~~~~~~~~

The bandwidth scales close to x/L\ :sup:`2` and the core's share of the offset close to (x + y)/(L sqrt(K)). With the overdrives held by the replica and the supply budget fixing K, a 4 um core would miss the bandwidth row. The sizer's length search therefore holds the offset to the row's 10 mV at tt 27 C only, and not to the 8 mV aimed at in the plan. It gives L = 2.5 um with 9.90 mV predicted, which leaves no room for the sampling error of 30 samples. The offset row now binds at all fifteen corners, and at the hot corners the prediction reaches 13 mV. The sizer lists each of those corners as a miss of the row and of its aim of 7.5 mV (review of the offset change, finding 16).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - Case
     - Finding
     - Resolution
     - Test or run
   * - 1
     - The M2 well capacitance loads node X but never reaches the ac testbench.
     - The layout generator writes one kit n-well diode (ddnwpsub) per drawn M2 well, and the ac testbench includes them at node X.
     - The bandwidth row at every corner. At tt 27 C on the extracted netlist the wells lower the bandwidth from 6.83 to 6.44 MHz. The testbench refuses to print a figure when a well diode finds no node X (tests/benches.test), and tests/layout.test compares the diodes with the drawn wells.
   * - 2
     - The full-scale inputs and VREF are set in the project's specification file, so they could be eased while every locked limit stands.
     - Held. The full-scale inputs, VREF, the load and the THD drive are corner parameters of the locked specification, which signoff places ahead of every deck. The specification file keeps copies for the sizer.
     - limits-params in tests/limits.test holds the copies equal to every locked corner, and limits-no-local-copies finds no deck or cell that defines a locked name.
   * - 3
     - A fixed iref holds the replica currents, not the overdrives, so x moves as 1/sqrt(K).
     - Held. The sizer makes iref and the replica ratios its outputs and computes x and y at each corner from the replica currents and that corner's fitted K, before it checks the conditions, the supply current and the distortion.
     - size-supply-fast-first and size-supply-fast-last hold the supply budget at the corner of the largest K in either order, and size-built-conditions checks the conditions with each corner's own x and y (0.264 to 0.384 V for x in the predictions).

Review of the offset change
---------------------------

The plan changed once the offset row came to bind at all fifteen corners. The sizer aims at 7.5 mV, holds every prediction against its row, and the project's own bars became rows of the sign-off configuration. One review of the changed plan raised the findings below. Findings 13 to 15 belong to the offset study that follows this part of the project, so they name the part and the row that stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The plan named the mirror as the larger part of the offset, but by the sensitivities of the twelve core devices the core alone gives about 10.4 mV (3 sigma) at ss_125, so a perfect mirror still misses the row there.
     - high
     - The sizer writes the core's and the mirror's part of its prediction for every corner (`offset_core_mv` and `offset_mirror_mv` in build/sizing/predictions.tcl). The Monte Carlo with mismatch on one device group at a time belongs to the offset study.
     - Open: the per-group Monte Carlo of the offset study. multiplier:spec:offset stays in signoff/pending.
   * - 14
     - An offset aim of 7.5 mV reached by L alone needs L near 3.5 um, where the bandwidth falls to about 3.5 MHz and a met row fails CI.
     - high
     - The length search never passes the bandwidth bound, where the least predicted bandwidth less its 10 % error meets the row. The aim of 7.5 mV is only judged, and its misses are listed.
     - The bandwidth row in every CI run. The offset study added the bandwidth bound on the length, with size-bound-conflict (the rows conflict and the bound holds the length), size-bound-none (they do not) and size-bound-past (a row just past the bound moves it).
   * - 15
     - A degenerated mirror or a higher mirror overdrive has 60 mV of headroom at ss_125 before M2 of convertor D leaves saturation.
     - medium
     - Neither is used. The mirror stays a plain pair at its sized area.
     - The sat_margin row holds the least saturation margin of the core devices at 50 mV or more at every corner after extraction.
   * - 16
     - The sizer's report ended with "Every condition and budget is met at every corner" while it predicted up to 13.0 mV of offset, and a sizing on a 190 uA budget gave 3.6 MHz of bandwidth with the same sentence.
     - high
     - The sizer holds the supply current, bandwidth, offset, THD and area against their rows and its aims (`sizing aims`) at every corner, prints and lists every miss, names the worst corner of each figure, and builds the summary from the same list.
     - In tests/size.test, size-miss-offset-aim-met and -missed (7.49 and 7.51 mV), size-miss-bandwidth-row (4.99 MHz), size-worst-offset and size-worst-table (two corners of unequal offset in both orders), size-summary-empty and -count, size-command-low-supply (the 190 uA sizing), and size-built-offset-listed, which finds every corner of today's design over 10 mV in the report.
   * - 17
     - The offset row runs 450 samples, and a fault entry on it would run 450 more on a rebuilt copy, each with a make and an extraction.
     - medium
     - The offset testbench needs about nine operating points a sample in one ngspice run, about 1.2 s of wall time. The offset entry of the widened core pMOS (core_pmos_wide_offset) runs its 450 samples once more on the patched copy, so CI runs 900.
     - The per-sample time and the CI time in the Results document, sections Offset and feedthrough and Sign-off run.

Review of the resistor bias
---------------------------

The offset study changed the cell's topology. An rppd resistor below each replica diode now drops a share of x and of x + y, so that part of the overdrive holds from cold to hot, and the sizer takes the least x + y that keeps every condition. One review of the changed plan, with no part in the change, worked the design sized at a resistor share of 0.5 (core 35.08/2.4 um, iref 0.995 uA) on the schematic at the fifteen corners and at the rppd's best, typical and worst sheet resistance (234, 260 and 286 ohm/sq). It raised the findings below. The signed-off design takes a share of 0.4 after findings 18 and 22.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - At ff_m40 with the rppd at its worst sheet, the supply current reached 402.5 uA against the row's 400 uA (375.7 uA at the typical sheet). The sizer held its conditions at three sheets but set W for the supply budget at the typical sheet only. The locked corners run the typical sheet, so `signoff run` never sees the case.
     - high
     - The sizer holds the supply budget at every sheet (supplyK), so the typical sheet now predicts 359 uA at ff_m40. The best share fell from 0.5 to 0.4 with this bound (10.41 against 10.25 mV predicted at ss_125).
     - size-supply-spread holds the worst corner's supply at the worst sheet to the budget and the typical one under it. Open: no corner of the sign-off configuration sets res, so no sign-off run measures the sheet spread. The crossings row of the pending list holds it.
   * - 19
     - The offset row is missed at the hot corners. 230 mismatch samples at ss_125 read 10.70 mV (the magnitude of the mean plus 3 sigma) against 9.58 mV predicted, and 100 samples at the other 125 C corners 10.77 to 10.90 mV. With mismatch on one group at a time, M1 read 4.90 mV against 4.09 mV predicted and the mirror 3.90 against 3.52 mV.
     - high
     - The signed-off design takes a share of 0.4, which lowers the prediction at ss_125 to 10.25 mV. With 500 samples on the extracted netlist it reads 9.70 mV at ss_125 and 9.49 mV at fs_125, so the row holds with about 3 % to spare. The sizer's M1 term stays about 12 % low (open). `make mc-groups` sets each group beside the sizer's prediction.
     - The offset row at every corner in every CI run, and the 500-sample runs of the Results document, section Offset study.
   * - 20
     - At ff_m40 and the best sheet the sizer showed no slack on the inversion condition, while the simulated x was 5.3 mV short of it. The replica runs at an overdrive of 0.13 to 0.16 V, under the fit window of 0.3 to 0.9 V, so the square law puts its source-gate drive 5 to 17 mV high. No row failed, and the distortion ratio there was 1.87 against the row's 2.
     - medium
     - Open. A share of 0.4 raises the replica's overdrive to 0.6 x (about 0.17 V at tt_27). The replica's drive from the gm/ID table is not modelled yet.
     - The distortion_prediction, modulator_error and gain_prediction rows at every corner after extraction.
   * - 21
     - The conditions are held at the THD drive only, and the least-overdrive rule has used the room that full scale needs. At V1d = V2d = -0.4 V at ff_m40 M1 of convertor A is off at the best sheet, and at ff_125 M3's saturation margin at full scale is 29 to 37 mV.
     - medium
     - Open. The rows at full scale (modulator_error, gain_prediction, supply_current) still pass at every corner.
     - Those rows in every CI run.
   * - 22
     - At the best sheet the bandwidth at ss_125 fell 7.6 % (6.07 to 5.61 MHz on the schematic without the well diodes), while the bandwidth bound was held at the typical sheet.
     - low
     - The bandwidth bound takes the least bandwidth over the three sheets (leastBandwidth).
     - size-bound-* in tests/size.test and the bandwidth row at every corner after extraction, at the typical sheet.
   * - 23
     - Without iref the core has no defined level. At six corners the operating point draws 1.14 to 1.30 mA with M1 hard on, and at the others the core is off. The fault was there before the resistors.
     - medium
     - Open. The datasheet, not built yet, must state that iref is present whenever vdd is.
     - None yet. The datasheet row stays in signoff/pending.
   * - 24
     - The bias cell's comment said that the replicas had the core's finger count.
     - low
     - The comment now says that they share the core's finger geometry.
     - None needed.
   * - 25
     - No document gave iref's value and tolerance, or the offset miss at ss_125 with the rppd's worst sheet.
     - medium
     - The Ports table and the crossings row of the pending list state both.
     - None needed.

The review also found sound that the bias does what the plan asks (x + y grows only from 0.708 V at tt_27 to 0.797 V at ss_125), that N1 and N2 keep at least 0.93 V of headroom, that there is one operating point with iref present, and that resistor noise, mismatch and leakage do not reach the output. vcm1 and vcm2 are now high-impedance outputs of about 230 and 350 kohm at tt_27, so a load on them needs a buffer.

Planted faults
--------------

Each fault that the specification names has a row below, with the entry or check that must catch it and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Fault
     - Patch target
     - Entry and row
     - Test or run
   * - VT sign flipped in the sizer's M3 saturation condition (tests/faults/vt_sign.patch)
     - sizer
     - vt_sign on spec:bandwidth, vt_sign_modulator on spec:modulator_error
     - The faults check of `signoff run` in every CI run. The analysis and the three attempts are in the Results document, section Planted faults. The bandwidth row catches the fault since the ac testbench takes its edge from the DC gain (benches-ac-doublet in tests/benches.test).
   * - One core pMOS widened by 30 % (tests/faults/core_pmos_wide.patch)
     - cell netlists, netlist writer and layout generator
     - core_pmos_wide_feedthrough on spec:feedthrough, core_pmos_wide_offset on spec:offset
     - The faults check of `signoff run` in every CI run, and faults-core-pmos-wide in tests/faults.test, which checks that the patch widens only M1 of convertor XA.
   * - A mirror gate opened (tests/faults/mirror_gate_open.patch, no via2 from the gate stub of one mirror output unit)
     - layout library (routes)
     - mirror_gate_open on lvs
     - The faults check of `signoff run` in every CI run, and faults-layout-mirror_gate_open in tests/faults.test, which checks that the patch applies and that the patched generator draws the bug.
   * - A contact spacing cut (tests/faults/contact_space.patch, a second via1 0.16 um from a supply stack's via1)
     - layout library (rings)
     - contact_space on drc (V1.b)
     - The faults check of `signoff run` in every CI run, and faults-layout-contact_space in tests/faults.test.
   * - Guard ring removed (tests/faults/ring_removed.patch, no vdd ring round the pMOS rows)
     - layout floorplan
     - ring_removed, `make layout-check`, which must print "outside every closed ring at vdd"
     - The faults check of `signoff run` in every CI run, and faults-layout-check-ring_removed in tests/faults.test, which draws the bug in a scratch copy and runs the check there. The planted case ring_gap (a gap of 0.21 um in the ring) has the same test and no entry.
   * - One shield removed (tests/faults/shield_removed.patch, no vss track above the v2b track)
     - layout floorplan
     - shield_removed, `make layout-check`, which must print "of unshielded edge"
     - The faults check of `signoff run` in every CI run, and faults-layout-check-shield_removed in tests/faults.test. The planted cases shield_short (that track 1 um shorter at the port end) and centroid_moved (one M3 unit 0.11 um off its place) have the same test and no entry.
