# Oursq square-law multiplier

Oursq sizes square-law analog cells and carries them to a signed-off layout. Its first cell is the four-quadrant multiplier of Bult and Wallinga ("A CMOS Four-Quadrant Analog Multiplier", Sections II and III) on the IHP SG13G2 thick-oxide devices at 3.3 V.

The multiplier contains four three-transistor V-I convertors of `sg13_hv_pmos` devices of one geometry, cross-coupled into two two-quadrant halves. An `sg13_hv_nmos` mirror turns the difference of the L and R currents into a single-ended output current, Iout = IL - IR = 2K(V2 - V2')(V1' - V1), where the voltages are source-gate drives measured down from vdd. A replica bias cell, fed by a reference current on pin iref, sets the input common-mode levels vcm1 and vcm2, so the overdrives of the core follow the threshold over the corners. Each M2 sits in an n-well of its own tied to its node X, so its threshold sees no body effect.

## Ports

| Port | Direction | Function |
|---|---|---|
| v1, v1b | input | gates of the M3 devices (V1 and V1') |
| v2, v2b | input | gates of the M2 devices (V2 and V2') |
| out | output | single-ended output current |
| iref | input | reference current of the bias cell |
| vcm1, vcm2 | output | common-mode levels of the V1 and V2 inputs |
| vdd | supply | 3.3 V |
| vss | supply | ground and substrate |

## Getting started

You need Tcl 8.6 with tcllib, ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and the project's sign-off tool `signoff`, which is required. On a fresh machine two commands build and test the block:

    make
    make test

`make` writes the netlists with numeric sizes (build/cells), the layout (build/layout/multiplier.gds) and the extracted netlist. `make test` runs the unit tests and then `signoff run signoff/multiplier.toml`, which judges DRC, LVS, extraction and every row of the specification at the fifteen corners on the extracted netlist. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason.

The Makefile sets `PDK=ihp-sg13g2` for ngspice and Magic, because the machine's default kit may be another one. While you design, `signoff sim signoff/multiplier.toml BENCH --schematic` runs one testbench on the schematic in seconds.

## Layout

The layout generator (layout/multiplier.tcl) runs in Magic and takes every device's W, L and finger count from build/cells/multiplier.spice, so a change of a size in the specification reaches the layout on the next `make`. Each device is drawn with the kit's Magic device generator and placed in rows, from the bottom up:

| Row | Devices | Placement |
|---|---|---|
| b1, b2 | bias nMOS | two-finger units, the two rows point-symmetric |
| n1, n2 | mirror diode and output device | two-finger units interleaved, the two rows point-symmetric |
| x2 | M2 halves and the lower vcm2 replica | A B C D R D C B A, each unit in its own n-well tied to its source |
| p1, p2 | M3 quad with the vcm1 replica, M1 quad with the upper vcm2 replica | A B C D R D C B A in one n-well at vdd |

Every row ends in one-finger dummies with every terminal on their supply. The dummies of row x2 sit in n-wells of their own at vdd. An ntap guard ring at vdd surrounds the pMOS array, and a ptap ring at vss surrounds the block. Metal1 and metal2 connect the devices to horizontal metal3 tracks, and metal4 columns join the tracks of one net across rows. The four inputs run on metal3 between vss tracks, and their metal2 gate stubs have a vss line on each side. Rows that carry an input are placed so that no metal4 column passes over an input stub. All ports are labelled on metal3 in the top cell.

The extraction gives no well capacitance, so the generator also writes build/layout/wells.spice with one instance of the kit's n-well diode (ddnwpsub) per drawn M2 well, sized from the drawn rectangle. The ac testbench includes it at node X of each convertor.

## Files

| Path | Contents |
|---|---|
| spec/multiplier.tcl | specification in Tcl dict form: corners, load, full-scale inputs, margins, reference current and the starting geometry |
| tool/ | specification reader and netlist writer (Tcl) |
| cells/ | netlists of the convertor, mirror, bias cell and top, with sizes as parameters |
| layout/multiplier.tcl | Magic layout generator, which reads the built netlist |
| benches/ | ngspice testbenches (supply, ac) |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests (`tclsh tests/all.tcl`) and their cases |
| doc/ | design review and results |

The locked files in signoff/ are copies of the project's locked specification. Refresh them with `rsync -rl --exclude pending ../shared/lock/ .` and never edit them.
