Results
=======

The signed-off multiplier is the third design of the offset study (section Offset study): a series rppd resistor under each replica takes 0.4 of the overdrive, and the sizer takes the least overdrives that hold every condition. On the netlist that signoff extracts from the layout, with parasitics ("rc"), it meets every row of the specification at all fifteen corners, the offset row among them, and the project's own rows. The figures of that design are in the section Offset study and in the closing CI run of the section Sign-off run.

The sections from Summary to Offset and feedthrough describe the earlier design, before the offset study. Their figures come from `bash .ci/run` on a clean clone of commit e4dbb83, which runs `make` and `make test`, and so `signoff run signoff/multiplier.toml`, unless a section names another run. Its verdict was SIGNOFF OPEN with drc, lvs and pex passing, spec at 13 of 14 items (the offset row open) and faults at 2 of 3 (vt_sign open as a miss). The design is the one of commit 16d1f77, so the supply, bandwidth, gain, THD and project-row figures equal those of that commit's run. The schematic columns come from `signoff sim signoff/multiplier.toml supply --schematic` and `signoff sim signoff/multiplier.toml ac --schematic`, and the predictions from build/sizing/predictions.tcl of the CI run. The ac testbench includes the kit's n-well diode at each M2 well (build/layout/wells.spice), on the schematic too.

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
     - 323.6 to 383.8 uA
     - ff_m40
   * - bandwidth
     - at least 5 MHz
     - 6.65 to 7.29 MHz
     - ff_m40
   * - area
     - at most 20000 um\ :sup:`2`
     - 7830 um\ :sup:`2` (the bounding box of the GDS, 105.62 um by 74.13 um)
     -
   * - gain_prediction
     - at most 15 %
     - 0.006 to 0.22 %
     - ss_125
   * - thd
     - at most 1 %
     - 0.189 to 0.262 %
     - ss_125
   * - thd_stretch
     - at most 0.3 % (stretch)
     - 0.189 to 0.262 %
     - ss_125
   * - thd_agreement
     - at most 10 %
     - 1.1e-06 to 2.5e-04 %
     - tt_m40
   * - distortion_prediction
     - 0.5 to 2
     - 0.81 to 1.27
     - ff_m40 (greatest), ff_125 (least)
   * - offset (missed)
     - -10 to 10 mV, mean less and plus 3 sigma of 30 samples
     - -10.78 to 8.27 mV
     - ss_125
   * - feedthrough
     - at most 1 %
     - 0.111 to 0.161 %
     - ss_125
   * - sat_margin (project)
     - at least 50 mV
     - 62.0 to 362.4 mV
     - ss_125
   * - doubler_h2_error (project)
     - at most 15 %
     - 0.331 to 0.782 %
     - ff_m40
   * - doubler_fundamental (project)
     - at most 1 %
     - 0.188 to 0.221 %
     - ff_m40
   * - modulator_error (project)
     - at most 2 %
     - 0.501 to 0.907 %
     - sf_m40

Sizing
------

The sizer gives every core device and replica one geometry and takes all other sizes from the fits and the budgets of the specification.

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Fingers
   * - M1, M2, M3 of each convertor
     - 33.00/2.50
     - 4
   * - replicas XR1, XR2, XR3
     - 8.25/2.50
     - 1
   * - mirror XMD, XMO
     - 69.36/8.65
     - 8
   * - bias diode XND and XN1
     - 8/8
     - 4
   * - bias XN2
     - 14/8
     - 7

iref is 4.191 uA, and the overdrives at tt_27 are x = 0.310 V and y = 0.510 V. The conditions are checked at each corner's THD drive. They bind at three corners: M2's saturation into the drain node at ss_125, which keeps the guard of 60 mV beyond its 50 mV margin in the sizer's model, M3's saturation at ff_125 (8.0 mV of slack) and M1's on-condition at ff_m40 (38.9 mV). The length comes from the offset budget at tt_27, where the prediction is 9.90 mV against the budget of 10 mV. The drain error through lambda reaches 0.31 % of the full-scale output, within its budget of 0.5 %. The sizer ran in 6.8 to 7.1 s (`/usr/bin/time -f %e make size` on the same clone, build/sizing removed first, two runs).

The guard was set from the thd testbench. Without it, M2's saturation margin at ss_125 came out 16 to 20 mV under the model on the schematic, and the extracted netlist took it 27 mV lower again (33.7 mV in the CI run of commit 9bc0137, whose guard of 25 mV was too small). With the guard of 60 mV the least margin is 62.0 mV after extraction.

Predicted and simulated figures
-------------------------------

The conversion gain 2K is predicted from the four convertors of the fitted polynomial at the full-scale grid corner. The square-law K of the window fit, which the supply prediction uses, gives a 2K up to 4.7 % under the simulated gain at 125 C, and the modulator row of 2 % could not be met against it.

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
     - 354.5
     - 354.3
     - 0.05
     - 348.3
     - 352.1
     - 352.1
     - 7.07
     - 7.16
     - 7.85
   * - tt_m40
     - 461.6
     - 461.5
     - 0.03
     - 374.4
     - 377.7
     - 377.8
     - 6.73
     - 6.87
     - 7.60
   * - tt_125
     - 249.3
     - 249.0
     - 0.15
     - 321.7
     - 327.2
     - 327.0
     - 6.73
     - 6.90
     - 7.47
   * - ss_27
     - 336.5
     - 336.3
     - 0.05
     - 344.1
     - 347.2
     - 347.1
     - 7.19
     - 7.29
     - 8.02
   * - ss_m40
     - 437.9
     - 437.9
     - 0.01
     - 368.9
     - 371.4
     - 371.4
     - 6.95
     - 7.09
     - 7.87
   * - ss_125
     - 236.9
     - 236.4
     - 0.22
     - 318.9
     - 323.6
     - 323.5
     - 6.79
     - 6.97
     - 7.56
   * - ff_27
     - 371.8
     - 371.7
     - 0.03
     - 352.3
     - 356.9
     - 356.8
     - 6.91
     - 7.02
     - 7.67
   * - ff_m40
     - 484.2
     - 483.9
     - 0.07
     - 379.6
     - 383.8
     - 383.8
     - 6.50
     - 6.65
     - 7.33
   * - ff_125
     - 261.6
     - 261.3
     - 0.10
     - 324.5
     - 330.7
     - 330.6
     - 6.65
     - 6.82
     - 7.36
   * - sf_27
     - 363.0
     - 362.9
     - 0.05
     - 350.3
     - 354.2
     - 354.2
     - 6.99
     - 7.09
     - 7.76
   * - sf_m40
     - 472.8
     - 472.5
     - 0.06
     - 377.0
     - 380.4
     - 380.5
     - 6.62
     - 6.76
     - 7.46
   * - sf_125
     - 255.4
     - 255.0
     - 0.17
     - 323.1
     - 328.7
     - 328.6
     - 6.69
     - 6.86
     - 7.41
   * - fs_27
     - 345.4
     - 345.2
     - 0.04
     - 346.2
     - 349.9
     - 349.8
     - 7.14
     - 7.23
     - 7.95
   * - fs_m40
     - 449.6
     - 449.6
     - 0.01
     - 371.6
     - 374.8
     - 374.8
     - 6.84
     - 6.99
     - 7.75
   * - fs_125
     - 243.1
     - 242.6
     - 0.19
     - 320.2
     - 325.6
     - 325.4
     - 6.76
     - 6.94
     - 7.53

The simulated gain lies within 0.22 % of the prediction. The supply current lies 0.7 to 1.9 % above the prediction, so the supply budget of 380 uA gives 383.8 uA at ff_m40. The bandwidth predictions in the table above are those of commit 5fa425d, which lie 1.3 to 2.6 % under the extracted netlist at every corner (next section).

Bandwidth
~~~~~~~~~

The bandwidth is predicted from a small-signal model of the ac testbench that holds the four nodes X, the mirror's diode node r and the output node with its load. Each device is entered with its gm from the gm/ID table and its whole charge matrix, taken from a charge table that the fitter measures over the overdrive on a device with `pre_layout=0`, as the extraction instantiates it. The M2 wells and the wiring capacitance of the extracted layout are added at their nodes.

The earlier model was 3 to 11 % above the schematic, and most of that came from one missing path. The current that charges node X flows through M2 into the far side (r or out), and because the convertors of a pair sit at different overdrives at V1d = v1fs, these currents do not cancel. Left out, this path alone raised the tt_27 figure from 8.17 to 9.30 MHz in a scratch calculation (not committed) that took every capacitance from the operating point of the schematic. The rest came from the capacitances themselves. The gate charge of M2 is coupled to X as seen from the source and bulk (csg + cbg), not as seen from the gate (cgs + cgb, about 35 % larger). M1 and M2 also have a drain charge that follows the gate (cdg), and the kit's overlaps are left out of its reported cgg. On the diode node, the diode contributes cgg - cdg - cgd + cdd and not a second cgg. With the operating-point capacitances, this model gave 7.87 MHz against 7.85 MHz simulated on the schematic at tt_27.

The wiring table spec/wiring.tcl is generated by `make wiring` (tool/wiring.tcl) from build/extracted/multiplier.spice. It lists, for each node of the model, the capacitance to nets outside the model (counted to ground) and the couplings among the nodes and the inputs v2 and v2b. The couplings are kept apart because the X nodes of opposite inputs swing in antiphase, and a node X couples to its own input as a feed-forward path. At the committed geometry the wiring is 77 to 100 fF on the X nodes, 267 fF on r and 112 fF on out, against about 480 fF of device and well capacitance on each node X. The unit test wiring-committed-current fails when the table and the current extraction differ by more than 5 % or 1 fF in any entry, and you must then run `make wiring` and commit the table.

The wiring of each node is scaled with the summed drawn width of the device terminals on it. A node X holds three core terminals, r holds four core drains and the mirror's diode drain, diode gate and output gate, and out holds four core drains and the mirror's output drain. This rule was chosen from a second extraction of a scratch copy with the core at 39.6/3.0 um (width and length 1.2 times) and the mirror at 138.72/8.65 um in 16 fingers (twice the area). The X nodes then held 1.18 to 1.19 times their wiring, which rules out scaling with the finger count (unchanged at 4). The rule predicts 1.2. For out the rule gives 1.48 against 1.49 extracted, and for r 1.69 against 1.78. With the scaled table the prediction for that geometry was within 0.3 % of the one made from a table generated from its own extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted (MHz)
     - Schematic (MHz)
     - Extracted (MHz)
     - Error to extracted (%)
   * - tt_27
     - 7.07
     - 7.85
     - 7.16
     - -1.3
   * - tt_m40
     - 6.73
     - 7.60
     - 6.87
     - -2.1
   * - tt_125
     - 6.73
     - 7.47
     - 6.90
     - -2.5
   * - ss_27
     - 7.19
     - 8.02
     - 7.29
     - -1.4
   * - ss_m40
     - 6.95
     - 7.87
     - 7.09
     - -1.9
   * - ss_125
     - 6.79
     - 7.56
     - 6.97
     - -2.6
   * - ff_27
     - 6.91
     - 7.67
     - 7.02
     - -1.5
   * - ff_m40
     - 6.50
     - 7.33
     - 6.65
     - -2.2
   * - ff_125
     - 6.65
     - 7.36
     - 6.82
     - -2.5
   * - sf_27
     - 6.99
     - 7.76
     - 7.09
     - -1.3
   * - sf_m40
     - 6.62
     - 7.46
     - 6.76
     - -2.1
   * - sf_125
     - 6.69
     - 7.41
     - 6.86
     - -2.5
   * - fs_27
     - 7.14
     - 7.95
     - 7.23
     - -1.3
   * - fs_m40
     - 6.84
     - 7.75
     - 6.99
     - -2.1
   * - fs_125
     - 6.76
     - 7.53
     - 6.94
     - -2.6

The predictions come from `make size` at commit 5fa425d. The simulated figures come from `signoff sim signoff/multiplier.toml ac` and `signoff sim signoff/multiplier.toml ac --schematic` on the same build. The prediction is now 9.6 to 11.7 % under the schematic, because it carries the extracted wiring and the smaller overlaps of the laid-out devices.

The scratch copy with the 39.6/3.0 um core and the doubled mirror gave 5.15 MHz at tt_27 and 4.80 MHz at ff_m40 extracted. The model predicted 5.08 and 4.66 MHz (-1.4 and -2.9 %). The sizer's mirror gain kn follows its rule for the mirror size, so for this check the scratch calculation doubled it to match the doubled mirror width. Without that, the prediction was 6 % under the extracted figures. The other 13 corners of that geometry were not simulated.

The resistor bias and the least-overdrive rule moved the design to a 32.76/2.35 um core and added the resistor block to the layout. After `make wiring` the sizes did not change. On that design the prediction lies 0.4 to 3.9 % above the extracted netlist, within the 10 % that the bandwidth bound allows for. The figures come from `make` and `make wiring` on the build of commit 5bb8ba3, then `signoff sim signoff/multiplier.toml ac` on its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted (MHz)
     - Extracted (MHz)
     - Error to extracted (%)
   * - tt_27
     - 6.77
     - 6.52
     - +3.8
   * - tt_m40
     - 7.10
     - 7.04
     - +0.9
   * - tt_125
     - 5.92
     - 5.71
     - +3.7
   * - ss_27
     - 6.77
     - 6.53
     - +3.6
   * - ss_m40
     - 7.15
     - 7.08
     - +1.0
   * - ss_125
     - 5.90
     - 5.70
     - +3.5
   * - ff_27
     - 6.74
     - 6.50
     - +3.7
   * - ff_m40
     - 7.01
     - 6.99
     - +0.4
   * - ff_125
     - 5.92
     - 5.71
     - +3.8
   * - sf_27
     - 6.75
     - 6.50
     - +3.9
   * - sf_m40
     - 7.06
     - 6.99
     - +1.0
   * - sf_125
     - 5.92
     - 5.70
     - +3.8
   * - fs_27
     - 6.77
     - 6.54
     - +3.5
   * - fs_m40
     - 7.13
     - 7.08
     - +0.7
   * - fs_125
     - 5.91
     - 5.71
     - +3.4

The sizer's other predictions:

.. list-table::
   :header-rows: 1

   * - Corner
     - x (V)
     - y (V)
     - VT (V)
     - THD amplitude of V2d (V)
     - Offset, magnitude of the mean plus 3 sigma (mV)
     - Least slack (mV)
   * - tt_27
     - 0.3098
     - 0.5099
     - 0.6376
     - 0.3671
     - 9.90
     - 59.8 (inversion)
   * - tt_m40
     - 0.2705
     - 0.4452
     - 0.7103
     - 0.3023
     - 8.78
     - 20.5 (inversion)
   * - tt_125
     - 0.3748
     - 0.6169
     - 0.5010
     - 0.4842
     - 11.97
     - 50.9 (saturation)
   * - ss_27
     - 0.3178
     - 0.5230
     - 0.6864
     - 0.3823
     - 10.66
     - 67.8 (inversion)
   * - ss_m40
     - 0.2775
     - 0.4567
     - 0.7605
     - 0.3142
     - 9.38
     - 27.5 (inversion)
   * - ss_125
     - 0.3844
     - 0.6327
     - 0.5474
     - 0.5054
     - 13.03
     - 60.0 (headroom)
   * - ff_27
     - 0.3026
     - 0.4980
     - 0.5885
     - 0.3538
     - 9.73
     - 52.6 (inversion)
   * - ff_m40
     - 0.2643
     - 0.4350
     - 0.6598
     - 0.2921
     - 8.60
     - 14.3 (inversion)
   * - ff_125
     - 0.3659
     - 0.6021
     - 0.4544
     - 0.4654
     - 11.50
     - 8.0 (saturation)
   * - sf_27
     - 0.3062
     - 0.5039
     - 0.6130
     - 0.3604
     - 10.00
     - 56.2 (inversion)
   * - sf_m40
     - 0.2674
     - 0.4401
     - 0.6850
     - 0.2971
     - 8.84
     - 17.4 (inversion)
   * - sf_125
     - 0.3704
     - 0.6096
     - 0.4776
     - 0.4745
     - 12.14
     - 29.5 (saturation)
   * - fs_27
     - 0.3138
     - 0.5164
     - 0.6620
     - 0.3746
     - 9.85
     - 63.8 (inversion)
   * - fs_m40
     - 0.2740
     - 0.4509
     - 0.7354
     - 0.3082
     - 8.73
     - 24.0 (inversion)
   * - fs_125
     - 0.3797
     - 0.6249
     - 0.5241
     - 0.4945
     - 11.78
     - 72.0 (saturation)

The predicted offset is over the row's 10 mV at six corners, up to 13.0 mV at ss_125, because x and y grow with temperature and the sensitivity of the output to each device's threshold grows with them. The sizer's length search holds the offset to 10 mV at tt_27 only, and its report lists every corner over the row and all fifteen over its aim of 7.5 mV (21 misses in all). The predicted area is 7102 um\ :sup:`2`, 9 % under the drawn 7830 um\ :sup:`2`.

Distortion
----------

The thd testbench sets each corner's amplitude so that the output swings 30 % of that corner's supply current peak to peak, and the amplitude passes v2fs at the 125 C corners. THD counts harmonics 2 to 9.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude of V2d (V)
     - Swing (uA)
     - THD, fourier (%)
     - THD, Tcl DFT (%)
     - Disagreement (%)
     - H3/H1 simulated
     - H3/H1 predicted
     - Distortion ratio
     - Saturation margin (mV)
   * - tt_27
     - 0.374
     - 105.6
     - 0.2076
     - 0.2076
     - 6.2e-06
     - 0.00205
     - 0.00219
     - 0.936
     - 260.1
   * - tt_m40
     - 0.308
     - 113.3
     - 0.1906
     - 0.1906
     - 0.00025
     - 0.00188
     - 0.00156
     - 1.208
     - 338.2
   * - tt_125
     - 0.496
     - 98.2
     - 0.2522
     - 0.2522
     - 0.00011
     - 0.00247
     - 0.00300
     - 0.825
     - 106.8
   * - ss_27
     - 0.389
     - 104.1
     - 0.2138
     - 0.2138
     - 0.0002
     - 0.00211
     - 0.00231
     - 0.914
     - 199.6
   * - ss_m40
     - 0.319
     - 111.4
     - 0.1940
     - 0.1940
     - 0.00019
     - 0.00192
     - 0.00167
     - 1.147
     - 273.4
   * - ss_125
     - 0.517
     - 97.1
     - 0.2620
     - 0.2620
     - 6.5e-05
     - 0.00259
     - 0.00310
     - 0.835
     - 62.0
   * - ff_27
     - 0.361
     - 107.1
     - 0.2031
     - 0.2031
     - 1.9e-05
     - 0.00201
     - 0.00209
     - 0.958
     - 213.5
   * - ff_m40
     - 0.298
     - 115.1
     - 0.1887
     - 0.1887
     - 3.2e-05
     - 0.00187
     - 0.00147
     - 1.272
     - 289.2
   * - ff_125
     - 0.478
     - 99.2
     - 0.2415
     - 0.2415
     - 1.1e-06
     - 0.00237
     - 0.00292
     - 0.812
     - 64.7
   * - sf_27
     - 0.368
     - 106.3
     - 0.2052
     - 0.2052
     - 8.4e-06
     - 0.00202
     - 0.00213
     - 0.947
     - 236.8
   * - sf_m40
     - 0.302
     - 114.1
     - 0.1894
     - 0.1894
     - 0.00015
     - 0.00187
     - 0.00151
     - 1.240
     - 313.7
   * - sf_125
     - 0.487
     - 98.6
     - 0.2474
     - 0.2474
     - 0.00018
     - 0.00242
     - 0.00296
     - 0.818
     - 85.8
   * - fs_27
     - 0.382
     - 105.0
     - 0.2105
     - 0.2105
     - 0.00022
     - 0.00208
     - 0.00225
     - 0.925
     - 283.0
   * - fs_m40
     - 0.313
     - 112.4
     - 0.1921
     - 0.1921
     - 0.00017
     - 0.00190
     - 0.00161
     - 1.177
     - 362.4
   * - fs_125
     - 0.507
     - 97.7
     - 0.2577
     - 0.2577
     - 2.3e-05
     - 0.00253
     - 0.00305
     - 0.830
     - 127.3

The two THD figures agree to better than 0.001 %, because the record is coherent and the fourier grid of 1000 points matches the step. Equation (18) with the fitted a4 and a5 predicts the third harmonic within 0.81 to 1.27 of the simulation. It predicts too much at the hot corners and too little at the cold ones. The THD lies only 1 to 2 % above the third harmonic alone, so the other harmonics, which equation (18) leaves out, add little.

Project rows
------------

The doubler, modulator and saturation margin figures are rows of signoff/multiplier.toml, so `signoff run` runs their testbenches at every corner on the extracted netlist and judges them like the rows of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - Doubler h2_error_pct (%)
     - Doubler fund_pct (%)
     - Modulator error_pct (%)
   * - tt_27
     - 0.463
     - 0.2
     - 0.654
   * - tt_m40
     - 0.678
     - 0.22
     - 0.822
   * - tt_125
     - 0.350
     - 0.19
     - 0.656
   * - ss_27
     - 0.437
     - 0.2
     - 0.716
   * - ss_m40
     - 0.584
     - 0.22
     - 0.818
   * - ss_125
     - 0.403
     - 0.19
     - 0.801
   * - ff_27
     - 0.489
     - 0.2
     - 0.581
   * - ff_m40
     - 0.782
     - 0.22
     - 0.831
   * - ff_125
     - 0.331
     - 0.19
     - 0.501
   * - sf_27
     - 0.462
     - 0.2
     - 0.713
   * - sf_m40
     - 0.712
     - 0.22
     - 0.907
   * - sf_125
     - 0.363
     - 0.19
     - 0.743
   * - fs_27
     - 0.459
     - 0.2
     - 0.585
   * - fs_m40
     - 0.646
     - 0.22
     - 0.733
   * - fs_125
     - 0.399
     - 0.19
     - 0.619

The doubler's second harmonic lies within 0.78 % of K A1 A2, and the input frequency is left at 0.19 to 0.22 % of it, against rows of 15 % and 1 %. On the schematic that component is near zero, so the layout's asymmetry makes it. The modulator's output deviates from 2K V1d V2d by at most 0.91 % of the full-scale output (row 2 %). The least saturation margin at the THD drive peaks is 62.0 mV at ss_125 (row 50 mV).

Offset and feedthrough
----------------------

The offset testbench finds the V1d at which the load current is zero with V2d at v2fs, and `signoff run` judges the mean less and plus 3 sigma of 30 fixed-seed mismatch samples at every corner. The sizer predicts the magnitude of the mean plus 3 sigma. The measured column below is the larger magnitude of the two judged figures, which is the same quantity. The column without mismatch comes from `signoff sim signoff/multiplier.toml offset --samples 0` on the same clone, and the product-term column from the `vos_product_mv` lines of the 30 sample logs of each corner in the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - Predicted mean (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Measured, magnitude of the mean plus 3 sigma (mV)
     - Predicted over measured
     - Without mismatch (mV)
     - Product term, magnitude of the mean plus 3 sigma (mV)
     - Feedthrough (%)
   * - tt_27
     - 9.90
     - -0.25
     - -8.47
     - 6.74
     - 8.47
     - 1.17
     - -0.23
     - 2.61
     - 0.131
   * - tt_m40
     - 8.78
     - -0.21
     - -7.45
     - 5.96
     - 7.45
     - 1.18
     - -0.22
     - 2.52
     - 0.130
   * - tt_125
     - 11.97
     - -0.49
     - -10.20
     - 7.87
     - 10.20
     - 1.17
     - -0.36
     - 2.79
     - 0.145
   * - ss_27
     - 10.66
     - -0.79
     - -8.93
     - 6.65
     - 8.93
     - 1.19
     - -0.49
     - 2.62
     - 0.147
   * - ss_m40
     - 9.38
     - -0.63
     - -7.84
     - 5.88
     - 7.84
     - 1.20
     - -0.44
     - 2.53
     - 0.147
   * - ss_125
     - 13.03
     - -1.27
     - -10.78
     - 7.75
     - 10.78
     - 1.21
     - -0.68
     - 2.79
     - 0.161
   * - ff_27
     - 9.73
     - 0.26
     - -7.99
     - 6.93
     - 7.99
     - 1.22
     - 0.08
     - 2.58
     - 0.113
   * - ff_m40
     - 8.60
     - 0.19
     - -7.04
     - 6.13
     - 7.04
     - 1.22
     - 0.05
     - 2.49
     - 0.111
   * - ff_125
     - 11.50
     - 0.26
     - -9.56
     - 8.10
     - 9.56
     - 1.20
     - 0.05
     - 2.76
     - 0.127
   * - sf_27
     - 10.00
     - -0.51
     - -8.46
     - 6.45
     - 8.46
     - 1.18
     - -0.38
     - 2.61
     - 0.141
   * - sf_m40
     - 8.84
     - -0.41
     - -7.44
     - 5.72
     - 7.44
     - 1.19
     - -0.34
     - 2.52
     - 0.140
   * - sf_125
     - 12.14
     - -0.85
     - -10.20
     - 7.50
     - 10.20
     - 1.19
     - -0.56
     - 2.79
     - 0.156
   * - fs_27
     - 9.85
     - 0.02
     - -8.48
     - 7.07
     - 8.48
     - 1.16
     - -0.07
     - 2.61
     - 0.120
   * - fs_m40
     - 8.73
     - 0.00
     - -7.46
     - 6.25
     - 7.46
     - 1.17
     - -0.07
     - 2.51
     - 0.118
   * - fs_125
     - 11.78
     - -0.09
     - -10.20
     - 8.27
     - 10.20
     - 1.15
     - -0.15
     - 2.80
     - 0.133

The row is missed at tt_125, ss_125, sf_125 and fs_125, by up to 0.78 mV at ss_125, and met at the other eleven corners. The prediction lies 15 to 22 % above the 30-sample figure at every corner. The 500-sample runs below put most of that on the sampling error of 30 samples: there the prediction lies within 5 % of the measurement. The product term (the offset of the output less its V2d = 0 value) is 2.5 to 2.8 mV, so most of the offset does not depend on V2 and comes from the errors that the core and the mirror make at V2d = 0.

The sizer's mean offset, from the L and R drain levels through lambda, had the wrong sign until commit e4dbb83. It now has the sign of the offset without mismatch at every corner, and lies within 40 % of it at tt_27 (offset-mean-prediction). Its size is up to twice the simulated one at the 125 C corners (-1.27 against -0.68 mV at ss_125).

`make mc-full` in the CI clone, after the CI run, read the worst 30-sample figure (-10.78 mV at ss_125) and ran 500 samples there and at tt_27. It took 224 s on 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Magnitude of the mean plus 3 sigma (mV)
     - Predicted (mV)
   * - tt_27
     - 3.23
     - -9.97
     - 9.41
     - 9.97
     - 9.90
   * - ss_125
     - 3.92
     - -12.50
     - 11.02
     - 12.50
     - 13.03

With 500 samples tt_27 sits at the row's limit, 0.03 mV inside, and ss_125 misses it by 2.5 mV. The 30-sample sigma was 21 % under the 500-sample one at both corners (2.54 against 3.23 mV and 3.09 against 3.92 mV).

A sample of the offset testbench runs nine operating points in one ngspice run: three for the offset and three two-point sweeps of V2d for the product term. Run alone on an idle 8-core machine with one thread (the deck of tt_27 sample 1 of the CI run, beside the kit's .spiceinit, 15 runs of `ngspice -b run.sp`), a sample took 1.20 s of wall time (median, least 1.08 s). The same deck with one operating point took 0.54 s, so loading the kit's models and the extracted netlist is about half of it. In the CI run the spec check, which runs the 450 offset samples and every other testbench at every corner, took 215 s on 8 workers.

The feedthrough is 0.111 to 0.161 % of the full-scale output after extraction and 0.073 to 0.121 % on the schematic (`signoff sim signoff/multiplier.toml feedthrough --schematic` on the same clone), against a row of 1 %. The largest change lies at one end of the V1d sweep at every corner.

Offset study
------------

The core's offset and its bandwidth pull the core length in opposite directions. At a fixed supply current and fixed overdrives the core devices keep their W/L, so the threshold error of each device, and with it the offset, falls as 1/L, while the node X poles fall as 1/L\ :sup:`2`. The sizer holds the length at the bandwidth bound, the longest length whose least predicted bandwidth over the corners, less `sizing bandwidth_error` (10 %), still meets the 5 MHz row, and lists the offset misses there. Past that bound the offset falls only with the weights of the core's threshold errors, (x + y +/- v2fs/2)/v2fs for M3 and (y +/- v2fs/2)/v2fs for M1 and M2, or with more gate area at the same length, which the supply row limits.

Offset by device group
~~~~~~~~~~~~~~~~~~~~~~

`make mc-groups` ran the offset testbench on the schematic of the signed-off design with 200 samples for each group, with `mm_ok=0` on every device outside the group. The bias group holds the replicas, the bias nMOS and the sixteen rppd segments. The run took 156 s on the build of commit 565e59f.

.. list-table::
   :header-rows: 1

   * - Group
     - 3 sigma at tt_27 (mV)
     - Predicted at tt_27 (mV)
     - 3 sigma at ss_125 (mV)
     - Predicted at ss_125 (mV)
   * - M1
     - 4.30
     - 3.85
     - 4.93
     - 4.37
   * - M2
     - 3.63
     - 3.75
     - 4.11
     - 4.24
   * - M3
     - 5.60
     - 5.86
     - 6.36
     - 6.71
   * - Replicas and bias
     - 0.05
     - 0.06
     - 0.06
     - 0.08
   * - Mirror
     - 3.18
     - 3.30
     - 3.48
     - 3.58
   * - Every device
     - 9.49
     - 8.61
     - 10.72
     - 9.75

The sampling error of each 3 sigma is about 5 % (0.16 to 0.54 mV). M2, M3, the bias and the mirror lie within twice that of the sizer's prediction. M1 reads 12 % (tt_27) and 13 % (ss_125) above it, in the run of attempt 1 (below) 15 and 20 %, so the sizer's sensitivity of M1 is low. The groups' root-sum-square is 8.56 and 9.68 mV against 9.49 and 10.72 mV with every device mismatched, 1.8 and 1.7 times the sampling error of the difference, so some of the whole is not in the sum of the groups. The sizer predicts the whole 9 to 10 % low on the schematic. With every device mismatched the mean at ss_125 is 0.03 mV, so the figure of the row there is 10.75 mV.

The three attempts
~~~~~~~~~~~~~~~~~~

Each attempt is an output of the sizer, with one change of the `sizing` block of the specification, built with `make` and run with `signoff run signoff/multiplier.toml --only spec` on its own clone. The offset column is the larger magnitude of mean less and plus 3 sigma of the row's 30 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Core, mirror (um)
     - iref (uA)
     - x, y at tt_27 (V)
     - Worst predicted offset (mV)
     - Worst extracted offset, 30 samples (mV)
     - Run
   * - 1
     - present topology, largest overdrives, bandwidth bound
     - 35.84/2.7, 80.10/10.00
     - 4.19
     - 0.310, 0.510
     - 11.87 (ss_125)
     - 13.62 (fs_125), met only at tt_m40, ss_m40, ff_m40 and sf_m40
     - commit 17414e3 with `overdrives largest` and no resistor
   * - 2
     - series rppd taking 0.4 of the overdrive, largest overdrives
     - 27.52/2.6, 73.60/10.00
     - 1.39
     - 0.332, 0.547
     - 12.91 (ss_125)
     - 14.45 (fs_125), missed at every corner
     - commit a99467c with `overdrives largest`
   * - 3
     - series rppd taking 0.4 of the overdrive, least overdrives
     - 32.76/2.35, 64.00/9.71
     - 1.38
     - 0.288, 0.440
     - 10.25 (ss_125)
     - 6.56 (fs_125), met at every corner
     - commit 565e59f

Attempt 1 searched the present topology over the core length, the mirror's share of the offset budget (0.3, 0.5 and 0.7, with the mirror pole in the bandwidth prediction), the supply budget (380 and 390 uA), the core fingers (4 and 6) and the bandwidth error (0.05 and 0.1). Every point lay between 11.53 and 12.27 mV predicted at ss_125. The mirror reaches its longest length of 10 um at a share of 0.5 or less, so its area is no lever. 390 uA gave 11.73 mV, but the supply prediction has lain up to 1.9 % under the extracted bench, which leaves under 1 % of the row. `make mc-full` on that clone read 9.53 mV at tt_27 and 11.38 mV at fs_125 with 500 samples (predicted 9.02 and 10.74 mV).

Attempt 2 holds x + y from cold to hot with a series rppd under each replica, which drops a fixed share of x and of x + y from iref, while the replica's own part still moves as 1/sqrt(K). The sizer holds the supply budget and the bandwidth bound at the rppd's best, typical and worst sheet. With the largest-overdrive rule the flatter overdrives give no gain. The conditions at the cold corners had room, so the rule raised x + y there (0.80 V at ff_m40 against 0.70 V in attempt 1), the cold supply current bound a narrower core, and the offset rose. Shares of 0.1 to 0.4 gave 12.01 to 12.91 mV predicted, all above attempt 1.

Attempt 3 keeps the resistor and takes the least x + y that holds every condition, which the group table points to, because M3 makes the largest part and its weight grows with x + y. x + y is then 0.73 V at tt_27 and 0.82 V at ss_125 (1.02 V in attempt 1). The best share lay at 0.4 (10.43, 10.25 and 10.41 mV predicted at 0.3, 0.4 and 0.5). The 30-sample figure meets the row at every corner. With 500 samples on the extracted netlist of the same build, `make mc-full` read 8.58 mV at tt_27 and 9.49 mV at fs_125 (the worst 30-sample corner), and `signoff sim signoff/multiplier.toml offset --corner ss_125 --samples 500` read 9.70 mV at ss_125, against 8.85, 9.95 and 10.25 mV predicted.

The analysis leaves attempt 3 close to the row. The offset at a fixed bandwidth is set by the core's gate area at the bound and by the weights x + y, and both are at their limits: the length at the bandwidth bound and the overdrives at the least that the conditions hold (no slack on the inversion condition at ff_m40). With 500 samples on the extracted netlist the row holds with 0.30 mV to spare at ss_125, while the 200-sample schematic run of the group table reads 10.75 mV there, so the margin is within the spread of the schematic and extracted estimates. The 30-sample figure of the row has a sampling error of about 13 % (1 sigma) on its 3 sigma. It read 12 to 27 % over the prediction in attempts 1 and 2 and about 35 % under it in attempt 3. A different geometry changes every device's draw, so those ratios are the spread of the 30-sample estimate and not a property of the designs.

Attempt 1 (commit 17414e3 with `overdrives largest`):

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset predicted (mV)
     - Offset extracted, 30 samples (mV)
     - Supply predicted (uA)
     - Supply extracted (uA)
     - Bandwidth predicted (MHz)
     - Bandwidth extracted (MHz)
     - THD extracted (%)
     - Saturation margin extracted (mV)
   * - tt_27
     - 9.02
     - 11.24
     - 348.5
     - 352.3
     - 6.06
     - 6.13
     - 0.206
     - 261.1
   * - tt_m40
     - 7.99
     - 9.91
     - 374.7
     - 377.9
     - 5.79
     - 5.91
     - 0.189
     - 339.3
   * - tt_125
     - 10.91
     - 13.16
     - 321.8
     - 327.3
     - 5.73
     - 5.87
     - 0.25
     - 107.6
   * - ss_27
     - 9.70
     - 11.29
     - 344.3
     - 347.3
     - 6.16
     - 6.24
     - 0.212
     - 197.2
   * - ss_m40
     - 8.53
     - 9.95
     - 369.3
     - 371.6
     - 5.98
     - 6.09
     - 0.192
     - 270.9
   * - ss_125
     - 11.87
     - 13.22
     - 319.0
     - 323.7
     - 5.78
     - 5.92
     - 0.26
     - 59.9
   * - ff_27
     - 8.86
     - 11.28
     - 352.5
     - 357.1
     - 5.92
     - 6.01
     - 0.202
     - 214.5
   * - ff_m40
     - 7.83
     - 9.94
     - 379.9
     - 383.9
     - 5.60
     - 5.72
     - 0.187
     - 290.2
   * - ff_125
     - 10.49
     - 13.23
     - 324.6
     - 330.8
     - 5.66
     - 5.80
     - 0.24
     - 65.5
   * - sf_27
     - 9.11
     - 10.90
     - 350.4
     - 354.4
     - 5.99
     - 6.06
     - 0.204
     - 237.8
   * - sf_m40
     - 8.05
     - 9.62
     - 377.3
     - 380.6
     - 5.69
     - 5.81
     - 0.188
     - 314.8
   * - sf_125
     - 11.07
     - 12.75
     - 323.2
     - 328.8
     - 5.69
     - 5.83
     - 0.246
     - 86.4
   * - fs_27
     - 8.97
     - 11.61
     - 346.4
     - 350.0
     - 6.12
     - 6.19
     - 0.209
     - 284.0
   * - fs_m40
     - 7.94
     - 10.23
     - 372.0
     - 375.0
     - 5.89
     - 6.01
     - 0.19
     - 363.5
   * - fs_125
     - 10.74
     - 13.62
     - 320.3
     - 325.7
     - 5.75
     - 5.90
     - 0.255
     - 128.0

Attempt 2 (commit a99467c with `overdrives largest`):

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset predicted (mV)
     - Offset extracted, 30 samples (mV)
     - Supply predicted (uA)
     - Supply extracted (uA)
     - Bandwidth predicted (MHz)
     - Bandwidth extracted (MHz)
     - THD extracted (%)
     - Saturation margin extracted (mV)
   * - tt_27
     - 11.08
     - 12.64
     - 301.0
     - 303.1
     - 7.09
     - 6.91
     - 0.19
     - 263.4
   * - tt_m40
     - 10.47
     - 11.78
     - 347.2
     - 350.5
     - 7.91
     - 7.78
     - 0.17
     - 279.1
   * - tt_125
     - 12.20
     - 14.08
     - 251.9
     - 255.1
     - 5.99
     - 5.83
     - 0.229
     - 121.6
   * - ss_27
     - 11.71
     - 12.95
     - 293.1
     - 294.4
     - 7.08
     - 6.89
     - 0.196
     - 166.4
   * - ss_m40
     - 11.01
     - 12.10
     - 337.4
     - 339.3
     - 7.92
     - 7.77
     - 0.174
     - 160.7
   * - ss_125
     - 12.91
     - 14.40
     - 246.1
     - 248.8
     - 5.96
     - 5.81
     - 0.239
     - 160.1
   * - ff_27
     - 11.00
     - 12.78
     - 308.6
     - 311.7
     - 7.10
     - 6.92
     - 0.185
     - 216.3
   * - ff_m40
     - 10.03
     - 11.90
     - 356.5
     - 361.2
     - 7.87
     - 7.78
     - 0.166
     - 287.7
   * - ff_125
     - 12.65
     - 14.25
     - 257.8
     - 261.5
     - 6.00
     - 5.85
     - 0.22
     - 78.2
   * - sf_27
     - 11.24
     - 12.58
     - 304.8
     - 306.9
     - 7.09
     - 6.90
     - 0.187
     - 240.0
   * - sf_m40
     - 10.60
     - 11.80
     - 351.8
     - 355.3
     - 7.88
     - 7.76
     - 0.167
     - 275.3
   * - sf_125
     - 12.35
     - 13.91
     - 254.8
     - 258.0
     - 5.99
     - 5.83
     - 0.224
     - 99.9
   * - fs_27
     - 11.06
     - 12.95
     - 297.0
     - 299.1
     - 7.09
     - 6.91
     - 0.193
     - 286.3
   * - fs_m40
     - 10.33
     - 12.03
     - 342.2
     - 345.3
     - 7.92
     - 7.79
     - 0.172
     - 283.8
   * - fs_125
     - 12.75
     - 14.45
     - 248.9
     - 252.2
     - 5.98
     - 5.83
     - 0.234
     - 142.8

Attempt 3, the signed-off design (commit 565e59f). One feedthrough run at sf_m40 read 11.78 % in that run, because an operating point fell back on ngspice's transient step at the joints of the extracted rppd segments. Commit 4da0278 shunts every node with 1e15 ohm in every run, after which the same corner reads 0.128 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset predicted (mV)
     - Offset extracted, 30 samples (mV)
     - Supply predicted (uA)
     - Supply extracted (uA)
     - Bandwidth predicted (MHz)
     - Bandwidth extracted (MHz)
     - THD extracted (%)
     - Saturation margin extracted (mV)
   * - tt_27
     - 8.85
     - 5.71
     - 298.6
     - 294.1
     - 6.77
     - 6.52
     - 0.213
     - 248.1
   * - tt_m40
     - 8.38
     - 5.32
     - 348.8
     - 344.3
     - 7.10
     - 7.04
     - 0.202
     - 318.3
   * - tt_125
     - 9.67
     - 6.31
     - 245.7
     - 243.4
     - 5.92
     - 5.71
     - 0.236
     - 112.1
   * - ss_27
     - 9.33
     - 5.67
     - 290.1
     - 285.4
     - 6.77
     - 6.53
     - 0.217
     - 295.5
   * - ss_m40
     - 8.80
     - 5.41
     - 338.1
     - 333.2
     - 7.15
     - 7.08
     - 0.204
     - 350.8
   * - ss_125
     - 10.25
     - 6.18
     - 239.5
     - 237.2
     - 5.90
     - 5.70
     - 0.244
     - 156.5
   * - ff_27
     - 8.64
     - 5.86
     - 306.9
     - 302.6
     - 6.74
     - 6.50
     - 0.21
     - 200.0
   * - ff_m40
     - 7.99
     - 5.45
     - 359.0
     - 355.0
     - 7.01
     - 6.99
     - 0.2
     - 268.4
   * - ff_125
     - 9.87
     - 6.50
     - 251.9
     - 249.7
     - 5.92
     - 5.71
     - 0.229
     - 67.3
   * - sf_27
     - 8.98
     - 5.53
     - 302.7
     - 298.0
     - 6.75
     - 6.50
     - 0.211
     - 224.2
   * - sf_m40
     - 8.49
     - 5.27
     - 353.9
     - 349.2
     - 7.06
     - 7.00
     - 0.201
     - 293.6
   * - sf_125
     - 9.83
     - 6.09
     - 248.8
     - 246.3
     - 5.92
     - 5.70
     - 0.233
     - 89.8
   * - fs_27
     - 8.72
     - 5.91
     - 294.3
     - 290.0
     - 6.77
     - 6.54
     - 0.214
     - 271.6
   * - fs_m40
     - 8.28
     - 5.49
     - 343.4
     - 339.0
     - 7.13
     - 7.08
     - 0.203
     - 342.6
   * - fs_125
     - 9.95
     - 6.56
     - 242.5
     - 240.5
     - 5.91
     - 5.71
     - 0.239
     - 134.0

Device fits
-----------

`make fit` fits an sg13_hv_pmos of 34/2.75 um (4 fingers) and an sg13_hv_nmos of 80/10 um (8 fingers) at every corner, at 1.5 V of drain bias. K and VT come from the window 0.3 to 0.9 V above VT, the pMOS against its source-gate drive. The window spans the M1 overdrives around y. A design sized with the earlier window of 0.15 to 0.6 V, which was not committed, gave gain errors up to 17.6 % at 125 C in `signoff sim signoff/multiplier.toml transfer --schematic`. The figures are those of build/fit/report.md of the same run.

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

`/usr/bin/time -f %e make fit` on a clean clone of commit 56864f8, whose fitter is the one of 16d1f77, with build/fit removed before each run, took 3.5 to 5.1 s of wall time in three runs on this 8-core machine, and 6.3 s with `FIT_WORKERS=2`.

Layout
------

The layout of commit 04eef89 encloses every pMOS in one vdd n-tap ring, row x2 included, shields every input from its port to its gates and puts every port on the block edge. The before column comes from `signoff run signoff/multiplier.toml --only lock,drc,lvs,pex,spec` on the build of commit 26addba, and the after column from the same command on the build of commit 04eef89. Both passed lock, DRC, LVS, extraction and 14 of 14 spec items. The sizes are the same in both (core 32.76/2.35 um), because the sizer's bandwidth bound still holds the core length at 2.35 um with the new wiring table (5.57 MHz predicted at ss_125, less 10 %).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (26addba)
     - After (04eef89)
   * - Area (signoff's area_um2)
     - 9324.2 um\ :sup:`2`
     - 11278.0 um\ :sup:`2`
   * - Wiring capacitance (signoff's wiring_fF)
     - 935.1 fF
     - 999.2 fF
   * - Bandwidth, least of 15 corners (at least 5 MHz)
     - 5.697 MHz at sf_125
     - 5.681 MHz at sf_125
   * - Offset, 30 samples, farthest from zero (within 10 mV either way)
     - -6.104 mV at ss_125
     - -9.827 mV at ss_125
   * - Feedthrough, greatest (at most 1 %)
     - 0.1308 % at ss_m40
     - 0.1388 % at ss_m40
   * - Supply current at tt_27 (schematic 297.97 uA)
     - 294.08 uA
     - 297.31 uA
   * - Supply current, greatest (at most 400 uA)
     - 355.04 uA at ff_m40
     - 359.87 uA at ff_m40

The offset's mismatch draw follows the order of the devices in the extracted netlist, which the new layout changes, so the two 30-sample figures are two draws of the same design and differ by more than the layout does (the 30-sample 3 sigma has a sampling error near 13 %). `signoff sim signoff/multiplier.toml offset --corner ss_125 --samples 500` on the build of commit 04eef89 gave -9.558 to 9.233 mV (mean less and plus 3 sigma), against 9.70 mV with 500 samples on the layout of the offset study's attempt 3. The old routing lost 1.3 % of the supply current at tt_27 to the resistance of its supply wiring, against 0.2 % now (the schematic figure is `signoff sim signoff/multiplier.toml supply --schematic --corner tt_27`), and the feedthrough and the gain error moved with that operating point.

The wiring capacitance of each input to out and r was summed from the capacitors that join them in build/extracted/multiplier.spice of each build:

.. list-table::
   :header-rows: 1

   * - Input
     - To out, before
     - To out, after
     - To r, before
     - To r, after
   * - v1, v1b
     - none
     - none
     - none
     - none
   * - v2
     - 1.679 fF
     - 1.611 fF
     - 1.846 fF
     - 1.736 fF
   * - v2b
     - 1.634 fF
     - 1.603 fF
     - 1.819 fF
     - 1.601 fF

M3 has no terminal on out or r, so v1 and v1b never reached them. What remains of v2 and v2b lies inside the M2 units, between the gate poly and the metal1 of the drain strips beside it, which the kit's device cell draws and the routing does not reach. The layout check on the block (`make layout-check`) found every one of the 57 pMOS gates inside the vdd ring and all 115 devices inside the vss ring, the centroids of each quad's four convertors 0.0000 um apart, and no unshielded input edge, crossing or overlap. It counted four crossings for each of v2 and v2b where a gate stub leaves its M2 unit over the unit's own well tie at node X. It left out 77.4 um of v1 and v1b edge and 90.5 um of v2 and v2b edge within 1 um of their own gates, most of it the gate bars and the stubs over the gate fingers.

The area grew by 21 %, from 127.8 x 72.2 um to 134.7 x 83.6 um as Magic reports the drawn cell: the n-well frame round row x2 adds 4.2 um of height and the four input bands 7.2 um, and row x2 inside its frame and the metal5 column pitch of 1.2 um add 6.8 um of width. At a pitch of 0.8 um the wiring of the X nodes rose by 1.0 to 2.2 fF against the old layout, and the sizer's bandwidth bound moved the core length down a step to 2.30 um, with 10.44 mV of offset predicted at ss_125. The wider pitch keeps 2.35 um.

Two parts of the layout issue were not done:

- The spreads of the four convertors in a quad differ (24.1, 17.8, 11.4 and 5.2 um RMS for M3 and M1, 38.7 to 8.8 um for M2, as the layout check prints them), although their centroids coincide. With two-finger units a quad can't have one spread in rows: four devices with two units each need four point-symmetric pairs at one distance from the centre, which a grid of two rows gives for at most two devices. One-finger units can, and they cost the X nodes a drain or source diffusion per finger. Drawn in one dimension with the same sizes, one-finger units gave a layout of 171.1 x 83.6 um (14305 um\ :sup:`2`) and a least bandwidth of 5.328 MHz at ss_125 after extraction (`signoff sim signoff/multiplier.toml ac` on a scratch copy of commit 04eef89 with the core units cut to one finger), 6.2 % under the layout above. That halves the bandwidth row's margin, and the sizer's prediction, which does not see the extra diffusion, would lie 4.5 % over the extracted figure at ss_125 instead of 2 % under it. The spread matters only for a gradient that is not linear, which a common centroid already cancels to first order, so the two-finger units stay.
- The region right of rows p1 and p2, about 35 x 30 um, is still empty. Row x2, with eleven separate wells 1.8 um apart, is the widest row of the pMOS stack at about 105 um, and the n-well of the stack is drawn as wide. The rppd block can't move into that region, because its columns to vcm1 and vcm2 in the bias rows would cross the input bands of row x2, and splitting the quads into two rows each leaves the pMOS stack narrower than the 105 um mirror rows and the block taller, about 13600 um\ :sup:`2` by a rough estimate.

Checks against hand calculations and second simulations
-------------------------------------------------------

Each kind of figure that signoff does not simulate again is compared once with a hand calculation or a second simulation. The tests named below ran in the same CI run, and the figures of the rows from Offset of the secant search to Mean offset are those that the tests printed there. The figures of the centroid row were worked out once, on the build named in it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Check
     - Result
   * - Supply prediction at tt_27
     - K (4x\ :sup:`2` + 4y\ :sup:`2` + 2V1d\ :sup:`2` + V2d\ :sup:`2`) plus the bias cell, worked out from the sizer's K, x, y and bias fingers, against the sizer's figure and the supply testbench on the schematic (design-supply-formula, design-supply)
     - 348.29 uA by the formula, 348.27 uA from the sizer, 352.1 uA simulated
   * - Sign of the output
     - Iout at V1d = V2d = +0.4 V against 2K V1d V2d with the sizer's conversion gain (design-sign-positive)
     - +56.7 uA from 2K V1d V2d, +56.8 uA simulated, and -56.7 uA at V2d = -0.4 V
   * - Conversion gain
     - the sizer's 2K at tt_27 against the four-convertor sum at V1d = V2d = 0.4 V over V1d V2d (size-gain-fullscale)
     - 354.48 uA/V\ :sup:`2` from the sum, 354.49 uA/V\ :sup:`2` from the sizer, 349.36 uA/V\ :sup:`2` from the window K
   * - Equation (18)
     - against the four-convertor sum of the tt_27 polynomial at V1d = 0.4 V, V2d = 0.3 V (size-eq18-sum)
     - 42.7249 uA from both
   * - Distortion ratio
     - against the third harmonic of a 256-point DFT of the four-convertor sum at tt_27 (size-distortion-sum), and the thd post script's prediction against the same ratio worked out from a4, a5 and X (thd-post-prediction)
     - 0.00210597 from both, and 0.00230421 from both
   * - THD of the Tcl DFT
     - a sine with 1 % third harmonic, and harmonics of unequal size in both orders (thd-dft-third, thd-dft-second-larger, thd-dft-third-larger)
     - 1.000 % and sqrt(5) %
   * - Offset sensitivity
     - a 1 mV lower threshold on M3 of convertor A, referred to V1, against a simulation with a 1 mV source in series with that gate (size-offset-sensitivity)
     - -2.549 mV from the sizer, -2.476 mV simulated
   * - Square-law current at tt_27
     - K (drive - VT)\ :sup:`2` at 0.35 V above VT against the drain current of one device (fit-point-current-pmos, -nmos)
     - pMOS 19.95 against 19.99 uA, nMOS 51.03 against 52.12 uA
   * - gm/ID at tt_27
     - the table against ngspice's gm over the drain current at 0.2 V above VT (fit-point-gmid-pmos, -nmos)
     - pMOS 8.456 against 8.452 /V, nMOS 7.706 against 7.703 /V
   * - Offset of the secant search
     - the offset and the product-term offset of tt_27 sample 2 on the schematic against the zero crossings of a DC sweep of the same sample in 0.1 mV steps (offset-secant-sweep)
     - -1.6384 against -1.63840 mV, and 0.272847 against 0.27284 mV
   * - Feedthrough
     - the feedthrough testbench at tt_27 on the schematic against 21 separate operating points at a reltol of 1e-6 (offset-feedthrough-points)
     - 0.092884 against 0.09288 %
   * - Mean offset
     - the sizer's mean offset at tt_27 against the offset testbench without mismatch on the schematic (offset-mean-prediction)
     - -0.252 against -0.1886 mV
   * - Centroid of the layout check
     - the check's centroid of M3 of convertor v1:v2 on the block of commit 26addba against the mean of its two units' gate centres, from their placements in build/layout/magic.log and the cell's own gate centre, and its gate area against W L from the netlist; layout-check-quad-centroid holds two drawn gates 21 um apart to a centroid midway and a spread of 10.5 um
     - (38.9550, 51.3450) um and 76.986 um\ :sup:`2` from both

The square-law and gm/ID figures of the last two rows come from the decks of those tests, run once more on a clean clone of commit 56864f8 (the same fits) to print them.

Planted faults
--------------

Four faults of the specification are planted by `signoff run` today, each by a patch to a copy of the project and a rebuild. The fifth, the guard ring or a shield removed, needs the layout check of the layout issue and stands in signoff/pending as unbuilt:layout:check (see the design review, section Planted faults).

VT sign in the saturation condition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deliberate test bug tests/faults/vt_sign.patch flips the sign of VT in the sizer's M3 saturation condition. The figures below come from a patched copy of main at commit 11bb4c6 (the signed-off design), built with `make`, and from `signoff sim signoff/multiplier.toml BENCH` on its extracted netlist.

**What the flipped sign does.** With drives measured down from vdd, a = v1fs/2 = 0.2 V, b half the V2d amplitude of the THD drive, and the margin m = 50 mV, the sizer holds four conditions at every corner:

.. list-table::
   :header-rows: 1

   * - Condition
     - Correct form
     - Under the fault
   * - inversion (M3 and M1 on at the V1d peak)
     - x - a >= m
     - unchanged
   * - saturation (M3 at the V1d and V2d peaks)
     - VT + y - x - b - 2a >= m
     - y - x - b - 2a - VT >= m
   * - on (M2 on)
     - y - a - b >= m
     - unchanged
   * - headroom (M2 into the drain node)
     - vdd - drain - VT - x - y - b >= m + guard
     - unchanged

The saturation condition tightens by 2 VT, which is 0.92 to 1.54 V over the corners. Added to the headroom condition it asks 2x + 2b <= vdd - drain - 2a - 2VT - 2m - guard. With the drain node at vref (1.15 V) or above, the right side is at most 0.30 V at tt_27 (VT = 0.644 V, guard 0.06 V), while the inversion condition alone asks 2x >= 0.5 V. No overdrives keep every condition at any corner, and the gap grows at the cold corners, where VT is 0.67 to 0.77 V.

**Where the search lands.** Every column of the overdrive search has a negative least slack, so the sizer takes its fallback, the point of the largest least slack over every condition and corner. The flipped condition gains with y - x, so that point has y high and x low: x = 0.144 V and y = 0.854 V at tt_27. The saturation condition is still short by 517 to 887 mV, the inversion condition by 90 to 125 mV at every corner, and the headroom condition by up to 263 mV. The overdrive rule (least or largest) plays no part, because it only orders points that keep every condition.

**What follows from it.** y/x = 5.9 takes the bias ratio to n2/n1 = 48/4, and iref, which is the replica's current at 0.6 x, falls to 0.081 uA (1.38 uA in the clean design). The series resistors, 0.4 x and 0.4 (x + y) over their currents, grow to 712 and 411 kohm (1399 and 807 um of rppd). W follows the supply budget, where 4y\ :sup:`2` now dominates, so K falls to 86.75 uA/V\ :sup:`2` at tt_27 (185.05 in the clean design). The low x and high y raise the predicted offset over the 7.5 mV budget at every length, so the length search takes the grid's longest length, 10 um, where the miss is least. The bandwidth bound holds a length back only where the predicted bandwidth less 10 % is under 5 MHz, and the model predicts 8.74 to 21.6 MHz at 10 um, so the core is 68.08/10.0 um with 8 fingers.

**Why the rows move as they do.** The supply row can't catch a fault that acts only on the overdrives, because the sizer sets W from the supply budget (380 uA at the worst corner and rppd sheet) whatever x and y are. The simulated supply current lies 4 to 8 % above the prediction, mostly because y is high. The replica runs at 0.6 x, about 0.09 V, far under the fit window, so the simulated x is 20 to 44 mV low and y 54 to 70 mV high. It still stays under the row. The bandwidth falls, because at V1d = v1fs the drive of M3 in two convertors, x - a, is below VT (-56 mV predicted and -87 mV simulated at tt_27). Those devices are nearly off, and the model, which gives every device the square law's current and transconductance at its drive, is 1.8 to 2.7 times high. With its 10 um core the design then reaches only 3.2 to 3.5 MHz at the 125 C corners, where K is lowest.

The levels testbench (benches/levels.sp) gives vcm1 and vcm2 at zero input, and x and y follow as vdd - vcm1 - VT and vcm1 - vcm2 - VT with the sizer's VT for the corner. The supply column is the supply testbench and the bandwidth column the ac testbench, which takes its edge from the DC gain (attempt 3 below).

.. list-table::
   :header-rows: 1

   * - Corner
     - x predicted (V)
     - x simulated (V)
     - y predicted (V)
     - y simulated (V)
     - Supply predicted (uA)
     - Supply simulated (uA)
     - Bandwidth predicted (MHz)
     - Bandwidth simulated (MHz)
   * - tt_27
     - 0.1440
     - 0.1127
     - 0.8537
     - 0.9118
     - 302.8
     - 318.3
     - 13.5
     - 5.03
   * - ss_125
     - 0.1662
     - 0.1227
     - 0.9851
     - 1.0550
     - 252.2
     - 273.0
     - 9.91
     - 3.54
   * - ff_m40
     - 0.1307
     - 0.1112
     - 0.7747
     - 0.8282
     - 353.3
     - 366.2
     - 17.6
     - 7.38

The same formulas on the clean design give x within 0.5 to 9.2 mV and y within 0.7 to 2.6 mV of the sizer at these three corners (`signoff sim signoff/multiplier.toml levels` on the build of commit 11bb4c6).

Attempt 1: the fault on each design of the offset study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each design of the offset study (section The three attempts) was patched and built with `make`. Commit 5dd884c, which lets the patched sizer write a point whose bandwidth model finds no 3 dB edge, came after the study's first two commits, so it was applied to them too. The bandwidth column is the ac testbench as it stood, with its edge taken from the value at 10 kHz.

.. list-table::
   :header-rows: 1

   * - Study design
     - Patched design
     - Bandwidth (MHz, row at least 5)
     - Supply (uA, row at most 400)
     - Modulator error (%, row at most 2)
   * - Attempt 1, present topology, rule largest (commit 17414e3)
     - 78.32/10.0 um, x = 0.154 V, y = 0.868 V, iref 0.296 uA
     - 8.90 to 14.13, met
     - 358.9 to 385.9, met
     - 33.8 to 117.1, missed
   * - Attempt 2, resistor bias, rule largest (commit a99467c)
     - 68.08/10.0 um, x = 0.144 V, y = 0.854 V, iref 0.081 uA
     - 3.22 to 12.22 at 13 corners, no value at ss_m40 and fs_m40
     - 273.0 to 366.2, met
     - 68.3 to 148.9, missed
   * - Attempt 3, the signed-off design (commit 11bb4c6)
     - the same sizes as attempt 2
     - 3.21 to 12.14 at 13 corners, no value at ss_m40 and fs_m40
     - 273.0 to 366.2, met
     - 68.3 to 148.9, missed

The modulator row catches the fault on every design. The bandwidth row misses it on the first design, and on the other two signoff counts the row as an error and not as a catch, because two runs give no value. Attempts 2 and 3 share the patched design, because the fallback ignores the overdrive rule.

Attempt 2: a fallback that keeps the devices on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For a specification that truly has no solution, a designer would rather give up accuracy than let a device turn off, so this attempt weighed a shortfall of the inversion or on condition more than one of saturation or headroom. The search and the bias rounding took the least slack with those shortfalls multiplied by a weight, which keeps its sign, so the clean design came out the same (its sizes and report were identical at weight 10, the one weight tried on it). It was tried at two weights on a scratch branch and is not kept.

- Weight 10: x = 0.184 V, y = 1.091 V and a 44.28/10.0 um core with 6 fingers. The inversion condition was still short by up to 90 mV. The ac testbench found no 3 dB point at any of the fifteen corners, from 10 kHz or from 1 Hz, because the output first rises (1.36 times its DC value at 300 kHz at tt_27), then dips to 0.78 of it near 10 MHz and rises again. The supply read 262 to 355 uA and the modulator error 37.6 to 186.9 %.
- Weight 1000: x = 0.287 V held the inversion condition at every corner but ff_m40 (short by 0.9 mV), and y = 1.119 V left the saturation condition short by up to 1.02 V and the headroom condition by up to 0.95 V. The patched copy did not build, because the extraction found one rppd of the bias without its EXTBlock layer at resistor lengths of 876 and 715 um, so LVS counted one resistor against two. That is a fault of the layout generator at such lengths, noted for the layout issue.

Neither weight gives a design that works better than the least-violating point, and neither lets the bandwidth or supply row catch the fault, so the sizer keeps the fallback of the plan.

Attempt 3: the edge of the ac testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The analysis points at the two runs without a value. At ss_m40 the patched design's output, from V2d, is 7.81 x 10\ :sup:`-5` A/V at 1 Hz, 7.69 at 10 kHz and 7.14 at 100 kHz, so the 10 kHz value lies inside a pole-zero pair. From there the output dips to 5.45 near 12 MHz, 0.709 of the 10 kHz value and so not 3 dB under it, and then rises with the capacitive feedthrough, so the testbench found no edge below 1 GHz. The pair stays when the input levels are held at fixed voltages instead of following vcm1 and vcm2, and when the mirror is shrunk to a hundredth of its area, while at V1d = v1fs/2 it moves up to between 100 and 400 kHz, and it shows on the schematic too, so it comes from node X of the convertors whose M3 is nearly off.

The -3 dB bandwidth is taken from the DC gain, so benches/ac.sp now sweeps from 1 Hz. On the patched design the bandwidth row then has a value at every corner, 3.22 to 8.72 MHz, and is missed at seven (tt_125, ss_125, ff_27, ff_125, sf_27, sf_125 and fs_125), so the entry vt_sign catches the fault and multiplier:faults:vt_sign has left signoff/pending. `signoff run signoff/multiplier.toml` on a clean clone of commit 25a2ed8 caught it there with 3.22 to 8.70 MHz (faults 4 of 4 in 486 s, verdict SIGNOFF PASS). On the clean design the fifteen figures are the same to four digits from 1 Hz and from 10 kHz (5.6969 to 7.0784 MHz, `signoff sim signoff/multiplier.toml ac` on the build of commit 11bb4c6 with each sweep). The test benches-ac-doublet holds the edge of a stub with a pole-zero pair near 20 kHz to its DC gain (3.937 MHz, where the sweep from 10 kHz read 4.172 MHz).

The design itself is unchanged, and no row was eased. The supply row still can't catch this fault, for the reason given above.

Layout faults
~~~~~~~~~~~~~

tests/faults/mirror_gate_open.patch leaves out the via2 that joins the gate stub of the first unit of the mirror output device to its gate track, and tests/faults/contact_space.patch draws a second via1 0.16 um from the via1 of the first supply stack. Each entry rebuilds only the layout. `signoff run signoff/multiplier.toml --only faults,drc,lvs` on the library split of the layout generator (branch i15, before the documents of this change) caught both. LVS found 6 nMOS in the layout against 5 in the schematic and an unmatched net at (32.41, 9.59) um with one nMOS gate on it, and DRC found one V1.b violation (Via1 space under 0.22 um) at (7.68, 45.53) um. The same run caught the four other entries with the figures of the sections above. The faults check took 1326 s there, because with `--only` it also runs the clean design's rows for its own comparison.

Widened core pMOS
~~~~~~~~~~~~~~~~~

The deliberate test bug tests/faults/core_pmos_wide.patch widens M1 of convertor XA to 1.3 times w_core, 42.9 um on six fingers of 7.15 um against the 33 um on four fingers of the other convertors. The patched copy builds with `make`, and its layout passes DRC and LVS, with XA's wider device matched as a device class of its own. The figures below come from `signoff sim` on the extracted netlists of a patched and a clean copy of commit 1a22de0 with the offset testbench of commit a71a09c, which keeps V1d in its source.

.. list-table::
   :header-rows: 1

   * - Row
     - Clean
     - Patched
   * - feedthrough, worst of 15 corners (at most 1 %)
     - 0.161 % at ss_125
     - 16.87 % at ss_125 (13.93 % at best)
   * - offset at tt_27, mean plus and minus 3 sigma of 30 samples (within 10 mV either way)
     - -8.47 to 6.74 mV
     - -160.05 to -142.04 mV
   * - offset at every corner, mean plus and minus 3 sigma
     - -10.78 to 8.27 mV
     - -207.92 to -116.07 mV

The entry core_pmos_wide_feedthrough catches the fault on the feedthrough row (16.87 % at ss_125 and 13.93 % at best in the CI run). The design of the offset study meets the offset row at every corner, so the entry core_pmos_wide_offset asks the offset row to catch the same fault. Its figures are those of the closing CI run (section Sign-off run).

Sign-off run
------------

The signed-off design was checked in pieces before the closing CI run. `signoff run signoff/multiplier.toml --only spec` on the build of commit 565e59f passed every row but feedthrough at sf_m40 (the transient fallback of attempt 3 above) in 519 s. `signoff run signoff/multiplier.toml --only faults` on a clone of commit 38e0cbf took 793 s. Its core_pmos_wide_feedthrough and core_pmos_wide_offset entries caught the fault, while both vt_sign entries failed to build, because the patched sizer stopped on its bandwidth model. Commit 5dd884c lets the sizer write that point, and the patched copy above then broke both rows. `signoff run signoff/multiplier.toml --only lock,drc,lvs,pex,lef,rebuilt,goals` on the build of commit 9ca03eb passed lock, DRC, LVS and extraction with an area of 9324.2 um\ :sup:`2`. The verdict and time of `bash .ci/run` on a clean clone of the final commit are given in the closing note of the change that last touched this document, because this document is part of that commit.

The earlier CI run, of the design before the offset study, follows.

`bash .ci/run` on the clean clone of commit e4dbb83 took 699 s of wall time on 8 cores. `signoff run` spent 215 s in the spec check (every testbench at every corner, the 450 offset samples among them) and 301 s in the faults check, which builds three patched copies with `make` and simulates one row in each. DRC, LVS and extraction took 12 s together. The unit tests ran 647 tests, all passing. The CI run of commit f9f2039, which differs only in the sign of the sizer's mean offset and one test, gave the same supply, THD, offset and saturation margin figures, while the bandwidth, gain, feedthrough, THD agreement, doubler and modulator figures differed from it in the sixth significant digit or beyond.
