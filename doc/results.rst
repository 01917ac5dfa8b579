Results
=======

The sized multiplier meets the supply_current, bandwidth, area and gain_prediction rows at all fifteen corners on the netlist that signoff extracts from the layout, with parasitics ("rc"). The other rows of the specification have no testbench yet and stay open in signoff/pending.

The figures below come from `bash .ci/run` on a clean clone of commit 56864f8, which runs `make` and `make test` and so `signoff run signoff/multiplier.toml`. Its verdict was SIGNOFF OPEN with lock, drc, lvs and pex passing, spec at 5 of 10 items and faults at 1 of 2. The schematic columns come from `signoff sim signoff/multiplier.toml supply --schematic` and `signoff sim signoff/multiplier.toml ac --schematic` on the same clone, and the predictions from build/sizing/predictions.tcl of that run. The ac testbench includes the kit's n-well diode at each M2 well (build/layout/wells.spice), on the schematic too.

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
     - 326.9 to 383.9 uA
     - ff_m40
   * - bandwidth
     - at least 5 MHz
     - 6.47 to 7.00 MHz
     - ff_125
   * - area
     - at most 20000 um\ :sup:`2`
     - 8204 um\ :sup:`2` (the bounding box of the GDS, 108.47 um by 75.63 um)
     -
   * - gain_prediction
     - at most 15 %
     - 0.18 to 4.18 %
     - sf_125

Sizing
------

The sizer gives every core device and replica one geometry and takes all other sizes from the fits and the budgets of the specification.

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Fingers
   * - M1, M2, M3 of each convertor
     - 33.16/2.65
     - 4
   * - replicas XR1, XR2, XR3
     - 8.29/2.65
     - 1
   * - mirror XMD, XMO
     - 74.88/9.12
     - 8
   * - bias diode XND and XN1
     - 8/8
     - 4
   * - bias XN2
     - 14/8
     - 7

iref is 4.297 uA, and the overdrives at tt_27 are x = 0.323 V and y = 0.531 V. The conditions bind at three corners: M2's headroom into the drain node at ss_125 (0 mV of slack over the 50 mV margin), M3's saturation at ff_125 (1.4 mV) and M1's on-condition at ff_m40 (3.0 mV). The length comes from the offset budget at tt_27, where the prediction is 9.96 mV against the budget of 10 mV. The drain error through lambda reaches 0.30 % of the full-scale output at ss_125, within its budget of 0.5 %, so it does not set the length. The sizer ran in 4.5 to 5.0 s (`/usr/bin/time -f %e make size` on the same clone, build/sizing removed first, two runs).

Predicted and simulated figures
-------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - 2K predicted (uA/V\ :sup:`2`)
     - Gain extracted (uA/V\ :sup:`2`)
     - Gain error (%)
     - Supply predicted (uA)
     - Supply extracted (uA)
     - Supply schematic (uA)
     - Bandwidth predicted (MHz)
     - Bandwidth extracted (MHz)
     - Bandwidth schematic (MHz)
   * - tt_27
     - 330.2
     - 334.0
     - 1.15
     - 350.3
     - 353.9
     - 353.8
     - 8.05
     - 6.89
     - 7.52
   * - tt_m40
     - 433.4
     - 435.0
     - 0.38
     - 375.1
     - 378.1
     - 378.1
     - 7.71
     - 6.75
     - 7.43
   * - tt_125
     - 225.5
     - 234.8
     - 4.13
     - 325.2
     - 330.4
     - 330.2
     - 7.75
     - 6.54
     - 7.05
   * - ss_27
     - 314.0
     - 317.0
     - 0.97
     - 346.4
     - 349.1
     - 349.1
     - 8.24
     - 7.00
     - 7.67
   * - ss_m40
     - 411.9
     - 412.7
     - 0.18
     - 369.9
     - 372.0
     - 372.0
     - 8.03
     - 6.93
     - 7.66
   * - ss_125
     - 214.3
     - 222.9
     - 4.00
     - 322.5
     - 326.9
     - 326.8
     - 7.87
     - 6.60
     - 7.13
   * - ff_27
     - 346.1
     - 350.4
     - 1.25
     - 354.1
     - 358.5
     - 358.4
     - 7.86
     - 6.76
     - 7.36
   * - ff_m40
     - 453.8
     - 456.1
     - 0.52
     - 380.0
     - 383.9
     - 383.9
     - 7.39
     - 6.55
     - 7.19
   * - ff_125
     - 236.6
     - 246.4
     - 4.14
     - 327.9
     - 333.8
     - 333.6
     - 7.62
     - 6.47
     - 6.96
   * - sf_27
     - 338.0
     - 342.1
     - 1.19
     - 352.2
     - 355.9
     - 355.8
     - 7.95
     - 6.82
     - 7.44
   * - sf_m40
     - 443.4
     - 445.4
     - 0.45
     - 377.5
     - 380.7
     - 380.7
     - 7.55
     - 6.64
     - 7.31
   * - sf_125
     - 230.9
     - 240.5
     - 4.18
     - 326.5
     - 331.8
     - 331.7
     - 7.68
     - 6.50
     - 7.00
   * - fs_27
     - 322.0
     - 325.4
     - 1.07
     - 348.4
     - 351.8
     - 351.6
     - 8.15
     - 6.95
     - 7.60
   * - fs_m40
     - 422.5
     - 423.7
     - 0.29
     - 372.5
     - 375.3
     - 375.3
     - 7.88
     - 6.85
     - 7.56
   * - fs_125
     - 219.7
     - 228.8
     - 4.14
     - 323.8
     - 328.9
     - 328.7
     - 7.81
     - 6.58
     - 7.10

The simulated gain lies 0.2 to 4.2 % above 2K, most at 125 C, where the fitted polynomial's a3 is largest. The supply current lies 0.6 to 1.8 % above the prediction, so the supply budget of 380 uA gives 383.9 uA at ff_m40. The bandwidth prediction is 3 to 10 % above the schematic and 13 to 19 % above the extracted netlist, because the prediction leaves out the wiring capacitance that extraction adds. It ranks the corners differently from the simulation, which is lowest at 125 C.

The sizer's other predictions have no testbench to meet yet:

.. list-table::
   :header-rows: 1

   * - Corner
     - x (V)
     - y (V)
     - VT (V)
     - THD amplitude of V2d (V)
     - Offset, |mean| + 3 sigma (mV)
     - Distortion ratio
     - Least slack (mV)
   * - tt_27
     - 0.3226
     - 0.5310
     - 0.6382
     - 0.3922
     - 9.96
     - 0.0022
     - 72.6 (inversion)
   * - tt_m40
     - 0.2816
     - 0.4635
     - 0.7110
     - 0.3216
     - 8.82
     - 0.0016
     - 13.5 (on)
   * - tt_125
     - 0.3905
     - 0.6426
     - 0.5014
     - 0.5198
     - 12.06
     - 0.0029
     - 43.6 (saturation)
   * - ss_27
     - 0.3309
     - 0.5446
     - 0.6870
     - 0.4089
     - 10.73
     - 0.0024
     - 80.9 (inversion)
   * - ss_m40
     - 0.2889
     - 0.4754
     - 0.7612
     - 0.3346
     - 9.43
     - 0.0017
     - 25.4 (on)
   * - ss_125
     - 0.4005
     - 0.6591
     - 0.5477
     - 0.5432
     - 13.15
     - 0.0029
     - 0.0 (headroom)
   * - ff_27
     - 0.3152
     - 0.5187
     - 0.5891
     - 0.3777
     - 9.82
     - 0.0021
     - 65.2 (inversion)
   * - ff_m40
     - 0.2752
     - 0.4530
     - 0.6605
     - 0.3105
     - 8.68
     - 0.0015
     - 3.0 (on)
   * - ff_125
     - 0.3811
     - 0.6273
     - 0.4548
     - 0.4992
     - 11.63
     - 0.0028
     - 1.4 (saturation)
   * - sf_27
     - 0.3189
     - 0.5248
     - 0.6136
     - 0.3848
     - 10.06
     - 0.0022
     - 68.9 (inversion)
   * - sf_m40
     - 0.2784
     - 0.4582
     - 0.6857
     - 0.3160
     - 8.88
     - 0.0016
     - 8.2 (on)
   * - sf_125
     - 0.3859
     - 0.6351
     - 0.4779
     - 0.5093
     - 12.25
     - 0.0028
     - 22.5 (saturation)
   * - fs_27
     - 0.3268
     - 0.5378
     - 0.6625
     - 0.4004
     - 9.94
     - 0.0023
     - 76.8 (inversion)
   * - fs_m40
     - 0.2852
     - 0.4694
     - 0.7361
     - 0.3280
     - 8.80
     - 0.0017
     - 19.4 (on)
   * - fs_125
     - 0.3956
     - 0.6510
     - 0.5244
     - 0.5313
     - 11.87
     - 0.0029
     - 64.2 (saturation)

The predicted offset is over the row's 10 mV at seven corners, up to 13.2 mV at ss_125, because x and y grow with temperature and the sensitivity of the output to each device's threshold grows with them. The offset row is measured at the typical corner, so only tt_27 enters the sizer's budget. The predicted area is 7770 um\ :sup:`2`, 5 % under the drawn 8204 um\ :sup:`2`.

Device fits
-----------

`make fit` fits an sg13_hv_pmos of 34/2.75 um (4 fingers) and an sg13_hv_nmos of 80/10 um (8 fingers) at every corner, at 1.5 V of drain bias. K and VT come from the window 0.3 to 0.9 V above VT, the pMOS against its source-gate drive. The window spans the M1 overdrives around y, because the conversion gain comes from M1's curvature there. A design sized with the earlier window of 0.15 to 0.6 V, which was not committed, gave gain errors up to 17.6 % at 125 C in `signoff sim signoff/multiplier.toml transfer --schematic`, over the 15 % of the row. The figures are those of build/fit/report.md of the same run.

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
     - 162.84
     - 0.6385
     - 0.222
     - 0.4404
     - 416.55
     - 0.6038
     - 1.33
   * - tt_m40
     - 213.77
     - 0.7115
     - 0.239
     - 0.3268
     - 580.35
     - 0.6866
     - 1.61
   * - tt_125
     - 111.15
     - 0.5016
     - 0.671
     - 0.5849
     - 260.02
     - 0.4740
     - 1.25
   * - ss_27
     - 154.84
     - 0.6873
     - 0.224
     - 0.4461
     - 389.13
     - 0.6452
     - 1.27
   * - ss_m40
     - 203.24
     - 0.7617
     - 0.236
     - 0.3371
     - 537.94
     - 0.7277
     - 1.59
   * - ss_125
     - 105.66
     - 0.5479
     - 0.691
     - 0.5967
     - 243.63
     - 0.5138
     - 1.23
   * - ff_27
     - 170.64
     - 0.5895
     - 0.214
     - 0.4342
     - 449.23
     - 0.5614
     - 1.35
   * - ff_m40
     - 223.80
     - 0.6609
     - 0.25
     - 0.3159
     - 627.65
     - 0.6431
     - 1.66
   * - ff_125
     - 116.64
     - 0.4551
     - 0.645
     - 0.5727
     - 279.00
     - 0.4325
     - 1.28
   * - sf_27
     - 166.68
     - 0.6140
     - 0.218
     - 0.437
     - 402.14
     - 0.6241
     - 1.32
   * - sf_m40
     - 218.72
     - 0.6862
     - 0.243
     - 0.321
     - 558.70
     - 0.7071
     - 1.6
   * - sf_125
     - 113.79
     - 0.4781
     - 0.674
     - 0.5853
     - 251.67
     - 0.4939
     - 1.24
   * - fs_27
     - 158.78
     - 0.6629
     - 0.224
     - 0.443
     - 432.58
     - 0.5825
     - 1.34
   * - fs_m40
     - 208.42
     - 0.7365
     - 0.236
     - 0.3317
     - 604.40
     - 0.6653
     - 1.62
   * - fs_125
     - 108.30
     - 0.5246
     - 0.697
     - 0.5973
     - 269.33
     - 0.4532
     - 1.27

The residual is the RMS relative error of K (drive - VT)\ :sup:`2` over the window. The square law holds the pMOS within 0.21 to 0.70 % and the nMOS within 1.23 to 1.66 %. The pMOS VT spans 0.455 V (ff_125) to 0.762 V (ss_m40), and the lowest pMOS K is 105.7 uA/V\ :sup:`2` at ss_125.

The polynomial a0 to a5 is fitted from 0.05 to 1.2 V above VT. It follows the pMOS current within 0.31 to 0.60 % RMS, but its largest error is 3.0 to 6.4 %, at the low end of the range, where the device leaves strong inversion. The fitted pMOS a3 is positive at every corner, as finding 7 of the design review expects of the drive form. The pMOS lambda at 1.5 V of drain bias and 0.4 V above VT is 0.0077 /V at 1 um and 0.0015 /V at 10 um, the nMOS lambda 0.047 /V and 0.0046 /V.

`/usr/bin/time -f %e make fit` on that clone, with build/fit removed before each run, took 3.5 to 5.1 s of wall time in three runs on this 8-core machine, and 6.3 s with `FIT_WORKERS=2`.

Checks against hand calculations and second simulations
-------------------------------------------------------

Each kind of figure that signoff does not simulate again is compared once with a hand calculation or a second simulation. The tests named below ran in the same CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Check
     - Result
   * - Supply prediction at tt_27
     - K (4x\ :sup:`2` + 4y\ :sup:`2` + 2V1d\ :sup:`2` + V2d\ :sup:`2`) plus the bias cell, worked out from the sizer's K, x, y and bias fingers, against the sizer's figure and the supply testbench on the schematic (design-supply-formula, design-supply)
     - 350.32 uA by the formula, 350.33 uA from the sizer, 353.8 uA simulated
   * - Sign of the output
     - Iout at V1d = V2d = +0.4 V against 2K V1d V2d with the sizer's K (design-sign-positive)
     - +52.8 uA by hand, +53.6 uA simulated, and -53.4 uA at V2d = -0.4 V
   * - Equation (18)
     - against the four-convertor sum of the tt_27 polynomial at V1d = 0.4 V, V2d = 0.3 V (size-eq18-sum)
     - 40.2596 uA from both
   * - Distortion ratio
     - against the third harmonic of a 256-point DFT of the four-convertor sum at tt_27 (size-distortion-sum)
     - 0.00222491 from both
   * - Offset sensitivity
     - a 1 mV lower threshold on M3 of convertor A, referred to V1, against a simulation with a 1 mV source in series with that gate (size-offset-sensitivity)
     - -2.634 mV from the sizer, -2.568 mV simulated
   * - Square-law current at tt_27
     - K (drive - VT)\ :sup:`2` at 0.35 V above VT against the drain current of one device (fit-point-current-pmos, -nmos)
     - pMOS 19.95 against 19.99 uA, nMOS 51.03 against 52.12 uA
   * - gm/ID at tt_27
     - the table against ngspice's gm over the drain current at 0.2 V above VT (fit-point-gmid-pmos, -nmos)
     - pMOS 8.456 against 8.452 /V, nMOS 7.706 against 7.703 /V

The square-law and gm/ID figures of the last two rows come from the decks of those tests, run once more on the same clone to print them.

Planted fault
-------------

The deliberate test bug tests/faults/vt_sign.patch flips the sign of VT in the sizer's M3 saturation condition. The patched sizer finds no point that keeps every condition and builds its least-violating point: x = 0.170 V, y = 0.947 V and L = 8.9 um. On the extracted netlist of that design the bandwidth rises to 10.0 to 12.8 MHz at 14 corners, and at ss_125 the output never falls by 3 dB, so the bandwidth row is not broken. The supply current stays met at 355 to 382 uA (schematic). The gain error reaches 51 % at ss_125 (schematic), so the entry vt_sign_gain catches the fault on the gain_prediction row, and the entry vt_sign on the bandwidth row stands in signoff/pending as a miss.
