Results
=======

The multiplier meets the supply_current, bandwidth and area rows at all fifteen corners on the netlist that signoff extracts from the layout, with parasitics ("rc"). The other rows of the specification have no testbench yet and stay open in signoff/pending.

The figures below come from `bash .ci/run` on a clean clone of commit 33d6d20, which runs `make` and `make test` and so `signoff run signoff/multiplier.toml`. Its verdict was SIGNOFF OPEN with lock, drc, lvs and pex passing. The same command on a clean clone of commit 9c3072c, which takes the load and the full-scale inputs from the locked corner parameters, gave the same supply, bandwidth and area figures to the printed digits. The schematic columns come from `signoff sim signoff/multiplier.toml supply --schematic` and `signoff sim signoff/multiplier.toml ac --schematic` on the same clone. The ac testbench includes the kit's n-well diode at each M2 well (build/layout/wells.spice), on the schematic too. The supply testbench does not, because the reverse-biased diodes carry only leakage current at DC.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, least to greatest
     - Worst corner
   * - supply_current
     - at most 400 uA
     - 326.3 to 382.5 uA
     - ff_m40
   * - bandwidth
     - at least 5 MHz
     - 6.02 to 6.54 MHz
     - ff_125
   * - area
     - at most 20000 um\ :sup:`2`
     - 8633 um\ :sup:`2` (the bounding box of the GDS, 111.34 um by 77.54 um)
     - 

Per corner
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, extracted (uA)
     - Supply, schematic (uA)
     - Bandwidth, extracted (MHz)
     - Bandwidth, schematic (MHz)
   * - tt_27
     - 352.9
     - 352.8
     - 6.44
     - 7.00
   * - tt_m40
     - 376.8
     - 376.8
     - 6.35
     - 6.96
   * - tt_125
     - 329.7
     - 329.6
     - 6.08
     - 6.51
   * - ss_27
     - 348.2
     - 348.1
     - 6.54
     - 7.12
   * - ss_m40
     - 370.8
     - 370.8
     - 6.52
     - 7.17
   * - ss_125
     - 326.3
     - 326.2
     - 6.13
     - 6.58
   * - ff_27
     - 357.5
     - 357.3
     - 6.33
     - 6.85
   * - ff_m40
     - 382.5
     - 382.5
     - 6.17
     - 6.74
   * - ff_125
     - 333.1
     - 332.9
     - 6.02
     - 6.43
   * - sf_27
     - 354.9
     - 354.8
     - 6.38
     - 6.92
   * - sf_m40
     - 379.3
     - 379.4
     - 6.25
     - 6.84
   * - sf_125
     - 331.2
     - 331.0
     - 6.04
     - 6.47
   * - fs_27
     - 350.8
     - 350.6
     - 6.50
     - 7.07
   * - fs_m40
     - 374.0
     - 374.0
     - 6.44
     - 7.07
   * - fs_125
     - 328.3
     - 328.1
     - 6.11
     - 6.55

The supply current is set by the replica currents and the signal term K(2V1d\ :sup:`2` + V2d\ :sup:`2`) at the full-scale grid corner, so it is highest where K is highest (fast pMOS at -40 C). Extraction moves it by 0.2 uA at most. The bandwidth is mostly set by the pole at node X. It falls with temperature because the mobility falls, and the wiring capacitance of the extracted netlist takes 6 to 9 % of it.

At tt 27 C the extracted netlist gives 6.83 MHz without the well diodes and 6.44 MHz with them, so the M2 wells cost about 6 % of the bandwidth (`signoff sim signoff/multiplier.toml ac --corner tt_27` on the same clone, and the same run folder with the well lines commented out).

Device fits
-----------

`make fit` fits an sg13_hv_pmos of 34/2.75 um (4 fingers) and an sg13_hv_nmos of 80/10 um (8 fingers) at every corner, at 1.5 V of drain bias. K and VT come from the window 0.15 to 0.6 V above VT, the pMOS against its source-gate drive. The figures below are those of build/fit/report.md from `bash .ci/run` on a clean clone of commit 5b03b47.

.. list-table::
   :header-rows: 1

   * - Corner
     - pMOS K (uA/V\ :sup:`2`)
     - pMOS VT (V)
     - pMOS residual (%)
     - pMOS a3
     - nMOS K (uA/V\ :sup:`2`)
     - nMOS VT (V)
     - nMOS residual (%)
   * - tt_27
     - 154.77
     - 0.6269
     - 1.85
     - 0.5119
     - 346.69
     - 0.5617
     - 3.23
   * - tt_m40
     - 211.13
     - 0.7086
     - 1.21
     - 0.3488
     - 465.75
     - 0.6360
     - 3.4
   * - tt_125
     - 99.22
     - 0.4756
     - 2.84
     - 0.7831
     - 216.65
     - 0.4323
     - 3.44
   * - ss_27
     - 147.12
     - 0.6755
     - 1.85
     - 0.518
     - 323.82
     - 0.6031
     - 3.24
   * - ss_m40
     - 200.54
     - 0.7586
     - 1.23
     - 0.3599
     - 432.82
     - 0.6778
     - 3.42
   * - ss_125
     - 94.08
     - 0.5213
     - 2.91
     - 0.8
     - 203.42
     - 0.4726
     - 3.44
   * - ff_27
     - 162.36
     - 0.5781
     - 1.85
     - 0.5048
     - 371.23
     - 0.5176
     - 3.29
   * - ff_m40
     - 221.42
     - 0.6584
     - 1.17
     - 0.3367
     - 501.14
     - 0.5914
     - 3.46
   * - ff_125
     - 103.95
     - 0.4287
     - 2.92
     - 0.7876
     - 232.10
     - 0.3903
     - 3.4
   * - sf_27
     - 158.50
     - 0.6024
     - 1.85
     - 0.508
     - 335.02
     - 0.5824
     - 3.23
   * - sf_m40
     - 216.19
     - 0.6835
     - 1.19
     - 0.3425
     - 448.91
     - 0.6569
     - 3.41
   * - sf_125
     - 101.54
     - 0.4521
     - 2.88
     - 0.7849
     - 209.91
     - 0.4524
     - 3.44
   * - fs_27
     - 150.88
     - 0.6512
     - 1.85
     - 0.5147
     - 359.74
     - 0.5402
     - 3.2
   * - fs_m40
     - 205.74
     - 0.7335
     - 1.22
     - 0.3541
     - 481.61
     - 0.6131
     - 3.49
   * - fs_125
     - 96.37
     - 0.4979
     - 2.95
     - 0.8024
     - 224.23
     - 0.4113
     - 3.42

The residual is the RMS relative error of K (drive - VT)\ :sup:`2` over the window. The square law holds the pMOS within 1.2 to 3.0 % and the nMOS within 3.2 to 3.5 %, and it fits worst at 125 C for the pMOS (2.95 % at fs_125) and at -40 C for the nMOS (3.49 % at fs_m40). The pMOS VT spans 0.429 V (ff_125) to 0.759 V (ss_m40), close to the 0.47 to 0.77 V of the plan, and the lowest pMOS K is 94.1 uA/V\ :sup:`2` at ss_125.

The polynomial a0 to a5 is fitted from 0.05 to 1.2 V above VT. It follows the pMOS current within 0.52 to 0.70 % RMS, but its largest error is 5.1 to 7.4 %, at the low end of the range, where the device leaves strong inversion and the current no longer follows a polynomial. The fitted pMOS a3 is positive at every corner, as finding 7 of the design review expects of the drive form, and a2 lies near 0.8 because K is taken from the narrower window. The pMOS lambda at 1.5 V of drain bias and 0.4 V above VT is 0.0078 /V at 1 um and 0.0015 /V at 10 um, the nMOS lambda 0.049 /V and 0.0050 /V. Over the corners each of these moves by less than 5 %.

`/usr/bin/time -f %e make fit` on that clone, with build/fit removed before each run, took 2.7 to 3.2 s of wall time in three runs on this 8-core machine, and 5.9 s with `FIT_WORKERS=2`.

A second ngspice run of one device at one bias (tests/fit.test, with the decks tests/cases/fit_point_pmos.sp and fit_point_nmos.sp) checks the tt_27 fit. The figures below come from the same decks, run on the same clone.

.. list-table::
   :header-rows: 1

   * - Device
     - Fitted
     - Simulated
     - Test tolerance
   * - pMOS, drive 0.977 V (0.35 V above VT)
     - K (drive - VT)\ :sup:`2` = 18.96 uA
     - 18.71 uA
     - 5 %
   * - nMOS, drive 0.912 V (0.35 V above VT)
     - 42.47 uA
     - 41.37 uA
     - 5 %
   * - pMOS, drive 0.825 V
     - gm/ID of the table 9.244 /V
     - 9.239 /V from ngspice's gm over the drain current
     - 1 %
   * - nMOS, drive 0.750 V
     - 8.953 /V
     - 9.011 /V
     - 1 %

The table takes gm from neighbouring sweep points at the terminals of the kit's subcircuit, while ngspice prints the gm of the model instance inside it. The two differ most for the nMOS, by 0.64 %.

Checks against hand calculations
--------------------------------

The unit tests compare two figures with a hand calculation (tests/design.test):

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - Simulated (schematic, tt 27 C)
   * - Supply current at the full-scale grid corner
     - 349.7 uA from 4K(x\ :sup:`2` + y\ :sup:`2`) + K(2V1d\ :sup:`2` + V2d\ :sup:`2`) plus the bias branches, with K = 13.4 uA/V\ :sup:`2` per square, x = 0.32 V, y = 0.53 V
     - 352.8 uA
   * - Iout at V1d = V2d = +0.4 V
     - +53.0 uA from 2K V1d V2d
     - +52.9 uA (and -52.7 uA at V2d = -0.4 V)

Offset
------

The offset row has no testbench yet. A design-time probe outside the project's flow ran ngspice on build/cells/multiplier.spice of commit ea73a65 (the netlist of 33d6d20) with the kit's mos_tt_mismatch models at 27 C, seeds 1 to 30, searching V1d for zero output at V2d = 0.4 V. It gave a mean of 0.52 mV and a 3 sigma of 7.8 mV referred to V1, so 8.4 mV against the 10 mV row. The sampling error of 30 samples is about 13 % of the 3 sigma, so the margin is thin.

Margins at full scale
---------------------

A probe outside the project's flow (ngspice on the run decks of `signoff sim signoff/multiplier.toml supply --schematic` at commit ea73a65, with the control section replaced by operating points) read the twelve core devices at every corner, at zero input and at the four corners of the full-scale grid (V1d and V2d at plus or minus 0.4 V), using the model's vdss and vth. The least margin of the drain-source voltage over vdss was 0.22 V (ss_125), so every core device stays in saturation. The least gate overdrive over vth was 28 mV, on an M1 device at ff_m40, and M3 kept at least 75 mV. Those overdrives are below the 50 mV margin of the specification for M1 at the cold corners, where the square law holds poorly. The sizer, which is not built yet, checks these margins at each corner and will move the overdrives.
