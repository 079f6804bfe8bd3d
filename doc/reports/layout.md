# Layout of the cells

Every cell of ccls_rx is drawn. The capacitor array is drawn by its own
functions and the five transistor cells are row tables built by the row
generator (layout/rows.py). The top cell (layout/ccls_rx.py) places them,
writes the capacitor array with its top-plate routes, and draws the tub
and its rings, as doc/ccls_rx.rst describes. This report gives what the
layouts measure, what they cost in simulation after Magic's RC
extraction, how well the matched arrays are centred, and the bias and
power-on reset cells after extraction. The whole receiver after extraction
is in doc/reports/extracted.md. Unless a table says otherwise, the figures
of the transistor cells come from the working tree of commit c7353fd (the
layouts of that commit, built by `make layouts`).

## Cells

The sign-off run of that tree (`signoff run signoff/ccls_rx.toml`, 13 min
46 s of wall time on eight cores shared with other runs) gave drc, lvs and
pex PASS for all six cells: no violation of the kit's KLayout deck or of
Magic's full rules, and netgen matched every cell uniquely.

| Cell | Width (um) | Height (um) | Area (um2) | Rows | Devices in the schematic | Fingers after extraction |
|---|--:|--:|--:|--:|--:|--:|
| cap_array | 56.66 | 36.73 | 2081.1 | | 4 | 24 capacitor units |
| rx_path | 65.95 | 24.12 | 1590.9 | 2 | 27 | 72 |
| comp_input | 94.84 | 45.06 | 4273.5 | 4 | 25 | 206 |
| bias | 79.79 | 28.57 | 2279.2 | 2 | 14 | 22 |
| por | 26.09 | 22.29 | 581.4 | 2 | 14 | 14 |
| latch | 24.09 | 15.85 | 381.7 | 2 | 20 | 20 |

The widths, heights and areas of the transistor cells come from `make
layouts` of the working tree on top of commit 8c5e57b that this report was
committed with, after the pfet rows got their
body lines. The cells together take 11 188 um2 before the top cell adds the
second rx_path, the tub, its rings and the routes between cells.

## Top cell

The top cell measures 167.69 um by 174.60 um (29 279 um2) in the same
tree. The tub's deep n-well covers 20 298 um2, of which the six
transistor cells (two rx_path among them) take 10 698 um2.
The capacitor array's cell now reaches from its own substrate ring up to
the input tracks, so its bounding box is 13 287 um2. The sign-off run of
doc/reports/extracted.md gave drc, lvs and pex PASS for all seven cells.

| Netlist of ccls_rx | Devices | Resistors | Capacitors | Wiring (fF) |
|---|--:|--:|--:|--:|
| schematic | 104 | | | |
| sign-off's RC extraction | 430 | 6106 | 2312 | |
| own extraction (`make pex`) | 405 transistor fingers, 1 resistor body and 24 capacitor units | 8088 | 1205 | 5180 |

The sign-off's RC extraction was counted on the top cell before its
n-tap lines, wider ring metal and body lines were drawn.

## Tub and rings

`make layout-rules` (layout/tub.py) reads the built top cell back and
prints what it found: one deep n-well holding all 166 nfet gates, one
n-well ring over the tub's edge, one p+ ring inside the tub around every
nfet and one p+ ring around the tub and the 24 capacitor plates, each
tied to its net from every contact. It ends `tub check: PASS (ccls_rx)`.

Each layout fault of the specification is a patch to the top cell's
script. The table gives what the own check, the sign-off's drc and its
lvs report for each patched top cell, from one run of each (the patched
script built into a scratch folder, and `signoff run --only drc,lvs` on a
copy of the configuration that reads it).

| Patch | Own check | drc | lvs |
|---|---|---|---|
| no p+ ring on GND (tests/faults/no_guard_ring.patch) | FAIL: no p+ ring on GND around the tub and the capacitor array closes | PASS | PASS, because the capacitor array's own ring still ties the substrate to GND |
| no deep n-well (tests/faults/no_deep_nwell.patch) | FAIL: no deep n-well, the floating domain has no tub | PASS | FAIL: the ports GND and VSSH are shorted through the substrate |

Neither the kit's DRC deck nor Magic's rules ask for the ground ring, and
without the tub the n-well ring is an ordinary ring, so only the own check
finds both patches.

## Simulation cost after extraction

`python3 -m ortolan.cost CELL` runs one transient of a fixed stimulus
(layout/cost/CELL.spice) once on the schematic netlist and once on the
netlist that `signoff extract` writes, each in its own ngspice process with
the sign-off's init file, and reads the transient's own time from ngspice
(`rusage trantime`). The times are wall-clock time of the transient on a
machine whose load reached 9 on eight cores during these runs, so they are
good to about a factor of 1.4 (a repeat of comp_input's extracted run took
219 s against 305 s). The ratio of two runs made at the same time is more
stable than either.

| Cell | Simulated (ns) | Largest step | Schematic (s/ns) | Extracted (s/ns) | Ratio | Resistors | Capacitors | Devices |
|---|--:|--:|--:|--:|--:|--:|--:|--:|
| cap_array | 200 | 25 ps | 0.000291 | 0.000517 | 1.8 | 0 | 21 | 24 |
| rx_path | 200 | 25 ps | 0.0136 | 0.235 | 17.3 | 655 | 424 | 72 |
| comp_input | 200 | 25 ps | 0.00940 | 1.52 | 162 | 2014 | 582 | 206 |
| bias | 400 | 1 ns | 0.000119 | 0.000515 | 4.3 | 208 | 78 | 22 |
| por | 5000 | 1 ns | 0.000143 | 0.000243 | 1.7 | 109 | 100 | 14 |
| latch | 200 | 25 ps | 0.00656 | 0.0393 | 6.0 | 163 | 315 | 20 |

The cap_array run has no resistors because the sign-off extracts it with
parasitics = "c". The transient time agrees with a second measurement, the
wall time of the same process less that of the same deck with an operating
point in place of the transient, within 0.85 to 1.26 (tests/test_cost.py
repeats this on the latch).

rx_path as first drawn, with a tap ring around every device, held 3805
resistors and ran 66 times slower than its schematic. The rows now hold 655
resistors and run 17 times slower. To see where the rest lies, the
extracted netlists of rx_path and comp_input were rewritten with every
piece of VDDH and VSSH merged into one node, and then with every resistor
removed, and run with the same command.

| Netlist | rx_path ratio | comp_input ratio |
|---|--:|--:|
| as extracted | 17.3 | 162 |
| VDDH and VSSH merged | 7.3 | 34 |
| no resistor at all | 2.9 | 10.8 |

ngspice takes the same time points for both netlists, so the cost lies in
the size of the matrix (comp_input: 1992 equations and 27 436 fill-ins
against 156 and 46 for its schematic). In rx_path 166 of the 360
supply resistors join the body terminal of a finger to another node through
the well or the substrate, and the rest join source columns, rails and
taps. Without any resistor the cost still follows the count of fingers,
because every finger is its own device after extraction (206 in comp_input
against 25 in its schematic). comp_input is the costly cell because its
matched arrays, its followers and its cascode hold 100 fingers of 5 um at a
length of 0.15 um and its decoupling 44 more.

## Matched arrays

`make matching` reads each array back from the GDS, finds every finger by
its gate net and the nets on its two sides, and prints the distance between
the centroids of the gate areas of each pair. A pair fails at half the
finger pitch or more. The first device of each array is the diode, paired
with each of its copies.

| Cell | Array | Pattern (A, B, C, D a dummy) | Fingers | Offset (um) | Limit (um) |
|---|---|---|---|--:|--:|
| rx_path | M1 (A), M2 (B) | D AAAA BB AAAA D | 8 and 2 | 0.000 | 0.395 |
| rx_path | M5 (A), M6 (B) | D AAAA BB AAAA D | 8 and 2 | 0.000 | 0.395 |
| comp_input | MPD (A), MPS (B) | D AABBAACCAABBAACCAABBAACCAA BBCC AACCAABBAACCAABBAACCAABBAA D | 28 and 14 | 0.069 | 0.240 |
| comp_input | MPD (A), MPR (C) | as above | 28 and 14 | 0.069 | 0.240 |
| comp_input | MND (A), MNS (B) | D AABBAACCAA BBCC AACCAABBAA D | 12 and 6 | 0.160 | 0.240 |
| comp_input | MND (A), MNR (C) | as above | 12 and 6 | 0.160 | 0.240 |

Adjacent fingers share a drain, so the patterns are made of finger pairs.
The copies of comp_input hold an odd number of pairs, seven in the pfet and
three in the nfet array, so no pattern of whole pairs can centre them. The
best leaves each copy half a pair pitch divided by its pair count from the
diode's centroid, 0.069 um for seven pairs and 0.160 um for three.

## Bias and power-on reset after extraction

The bias testbench runs in the sign-off on the extracted bias and por cells
at every corner. The table gives each figure on the extracted cells, with
the schematic's in brackets, from `signoff sim signoff/ccls_rx.toml bias`
with and without `--schematic`. The own rows hold the unit currents between
3.3 and 7.6 uA, which is the schematic's spread over the corners (3.47 to
7.23 uA) widened by 5 %, the margin that the sizing keeps on iq. Both POR
margins must be at least 1 ns, so that POR falls only after the bias has
settled.

| Corner | unit_n_ua | unit_p_ua | bias_iq_ua | por_assert_fast_v | por_margin_fast_ns | por_assert_slow_v | por_margin_slow_ns | nb_kick_mv |
|---|--:|--:|--:|--:|--:|--:|--:|--:|
| tt | 5.13 (5.15) | 5.07 (5.06) | 10.0 (10.0) | 0.698 (0.609) | 4215 (4179) | 0.385 (0.320) | 2460 (2114) | 26.5 (10.6) |
| ss_1v60_m40c | 4.04 (4.23) | 4.09 (4.26) | 8.14 (8.54) | 0.866 (0.754) | 4061 (3880) | 0.578 (0.514) | 3530 (2321) | 22.9 (9.2) |
| ss_1v60_125c | 6.17 (6.37) | 6.22 (6.40) | 12.3 (12.7) | 0.641 (0.552) | 3879 (3728) | 0.204 (0.088) | 2257 (1989) | 29.6 (12.0) |
| ss_1v98_m40c | 4.59 (4.79) | 4.48 (4.65) | 8.90 (9.31) | 0.890 (0.772) | 4966 (4735) | 0.588 (0.523) | 3591 (2616) | 24.8 (10.0) |
| ss_1v98_125c | 6.77 (6.99) | 6.66 (6.84) | 13.1 (13.6) | 0.668 (0.575) | 4593 (4428) | 0.233 (0.102) | 2636 (2365) | 32.5 (13.0) |
| ff_1v60_m40c | 3.80 (3.65) | 3.80 (3.62) | 7.51 (7.19) | 0.699 (0.612) | 3893 (4009) | 0.429 (0.391) | 2419 (2043) | 22.3 (8.9) |
| ff_1v60_125c | 5.72 (5.56) | 5.70 (5.51) | 11.2 (10.8) | 0.461 (0.239) | 3556 (3613) | 0.024 (0.015) | 1195 (1219) | 28.7 (11.6) |
| ff_1v98_m40c | 4.29 (4.12) | 4.13 (3.95) | 8.16 (7.84) | 0.718 (0.630) | 4750 (4899) | 0.438 (0.399) | 2634 (2378) | 24.1 (9.7) |
| ff_1v98_125c | 6.24 (6.07) | 6.06 (5.87) | 11.8 (11.5) | 0.500 (0.271) | 4180 (4251) | 0.027 (0.016) | 1253 (1310) | 31.3 (12.5) |
| sf_1v60_m40c | 3.81 (3.50) | 3.80 (3.47) | 7.61 (6.99) | 0.892 (0.738) | 3567 (3840) | 0.611 (0.507) | 2720 (2169) | 22.5 (8.9) |
| sf_1v60_125c | 5.71 (5.40) | 5.68 (5.34) | 11.3 (10.7) | 0.625 (0.516) | 3510 (3664) | 0.246 (0.166) | 1617 (1551) | 28.9 (11.6) |
| sf_1v98_m40c | 4.34 (4.02) | 4.17 (3.83) | 8.34 (7.72) | 0.912 (0.753) | 4507 (4841) | 0.621 (0.515) | 2871 (2598) | 24.3 (9.7) |
| sf_1v98_125c | 6.26 (5.94) | 6.08 (5.72) | 12.0 (11.4) | 0.653 (0.538) | 4247 (4432) | 0.260 (0.179) | 1939 (2023) | 31.6 (12.5) |
| fs_1v60_m40c | 4.03 (4.35) | 4.08 (4.40) | 8.02 (8.68) | 0.731 (0.670) | 4282 (3963) | 0.474 (0.382) | 2874 (2318) | 22.6 (9.2) |
| fs_1v60_125c | 6.29 (6.63) | 6.36 (6.68) | 12.4 (13.1) | 0.309 (0.176) | 3725 (3532) | 0.016 (0.012) | 1830 (1640) | 29.4 (12.0) |
| fs_1v98_m40c | 4.53 (4.87) | 4.43 (4.74) | 8.69 (9.37) | 0.751 (0.685) | 5104 (4761) | 0.485 (0.400) | 3112 (2564) | 24.5 (10.0) |
| fs_1v98_125c | 6.87 (7.23) | 6.76 (7.09) | 13.2 (13.9) | 0.347 (0.203) | 4287 (4074) | 0.018 (0.013) | 2158 (1735) | 32.3 (13.0) |
| tt_rchigh_1v60_125c | 4.92 (4.94) | 4.91 (4.90) | 9.65 (9.67) | 0.564 (0.445) | 4337 (4293) | 0.062 (0.029) | 2486 (2373) | 28.0 (11.3) |
| tt_rclow_1v98_m40c | 5.45 (5.47) | 5.32 (5.30) | 10.5 (10.6) | 0.802 (0.696) | 3937 (3911) | 0.505 (0.457) | 2183 (1549) | 25.6 (10.2) |

The unit currents of the extracted bias span 3.80 to 6.87 uA. At tt they
agree with the schematic within 0.4 %, and at the process corners they
differ by -7.5 to +9.5 %, in the direction of each corner's shift of the
nfet and pfet. The difference comes from the models, not from the wiring:
the kit's corner files shift a device written with nf = 8 (MNK in the
schematic) by the bin of its whole width, and each of its eight 1 um
fingers after extraction by the bin of 1 um (review finding D1). At the
cold corners POR follows a fast rise of VDDH only from 0.70 to 0.91 V
after extraction, 0.06 to 0.16 V later than on the schematic, because the
nodes of the chain carry the wiring capacitance. The start-up latch rests
with F within 0.001 % of VSSH and E within 0.003 % of VDDH at every
corner.

NB moves 22 to 33 mV under the load step after extraction against 9 to
13 mV on the schematic. Run at tt with NB saved every 50 ps, the
difference is a spike of less than 0.8 ns while the 20 load drains switch
in 0.1 ns, through the 75 to 130 ohm of wiring and gate poly between the
port and the decoupling MCN. From 0.8 ns after the step both netlists hold
NB within 1 mV of each other, 8 to 9 mV from rest.

## Not run

The extracted rx_path is judged by the rest rows only, which are operating
points with a stand-in bias. comp_input, por and latch have no bench of
their own after extraction; they are judged, with every binding row, once
the top cell exists. No mismatch sample was run on an extracted cell. The
cost runs use one stimulus for each cell and were not repeated on a quiet
machine.
