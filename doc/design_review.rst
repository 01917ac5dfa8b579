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
     - A replica bias cell on pin iref sets vcm1 and vcm2 (cells/bias.spice). The replicas carry a quarter of the core fingers.
     - The supply and ac testbenches run with the replica at all fifteen corners. The per-corner condition check belongs to the sizer and the saturation margin to the thd testbench, both still open (unbuilt:sizer, unbuilt:bench:thd).
   * - 2
     - Equation (18) converted to half differences predicts a fundamental four times too small.
     - high
     - Equation (18) is used with full differences. The fitter fits a0 to a5 from 0.05 to 1.2 V above VT (the `fit poly` range of the specification), which reaches past an estimated largest M1 overdrive of about 1 V under the THD drive at the hot corners.
     - The prediction test against the four-convertor sum comes with the sizer (unbuilt:sizer), which must also check each corner's THD amplitude against the fitted range.
   * - 3
     - The supply formula left out the signal term K(2V1d\ :sup:`2` + V2d\ :sup:`2`).
     - high
     - The starting geometry was sized on the four-convertor sum plus the bias branches at the full-scale grid corner.
     - tests/design.test compares the supply figure at tt 27 C with that sum.
   * - 4
     - The planted VT-sign fault had no solution, so the patched sizer exited and no catch was counted.
     - high
     - The sizer must write its least-violating point and go on.
     - The vt_sign fault entry comes with the sizer (unbuilt:fault:vt_sign).
   * - 5
     - The starting point gave 10.9 mV of offset (3 sigma), over the 10 mV row.
     - high
     - The mirror devices are 80/10 um (800 um\ :sup:`2`). The core length is 2.75 um and not the 4 um of the review, because 4 um would give about 3 MHz of bandwidth with the present overdrives, scaling the schematic figure by 1/L\ :sup:`2`. See the note below.
     - The offset testbench is still open (unbuilt:bench:offset). A 30-seed schematic probe at tt 27 C outside the flow gave 8.4 mV (mean plus 3 sigma, see doc/results.rst).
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

The bandwidth scales close to x/L\ :sup:`2` and the core's share of the offset close to (x + y)/(L sqrt(K)). With the overdrives held by the replica (x = 0.32 V, y = 0.53 V at tt 27 C) and the supply row fixing K, a 4 um core misses the bandwidth row, so the core is 2.75 um long and the mirror is made larger to win back offset.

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
     - Still open. The benches read 0.4 V for both full-scale values from the specification, and a project test holds them at 0.4 V, but only a locked file can fix them.
     - tests/limits.test
   * - 3
     - A fixed iref holds the replica currents, not the overdrives, so x moves as 1/sqrt(K).
     - Held. A schematic probe outside the flow at tt (ngspice on build/cells/multiplier.spice, x from the replica current and K taken as half the DC gain) gave x = 0.283, 0.323 and 0.385 V at -40, 27 and 125 C. The rule is in the description of the sizer's pending row.
     - The sizer (unbuilt:sizer).
