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
