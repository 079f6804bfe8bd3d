# Margin model

The margin model of ortolan-sizer (ortolan/model.py, ortolan/engine.py,
ortolan/margins.py) predicts, for a sizing file, the static CMTI of each
latch state and ramp polarity, the decision-node excursions of ramps and
edges, whether an edge alone sets the latch, the delay, iq and the rest
levels at every corner of the locked limits. It is a large-signal model of
the receiver's own devices, evaluated from device tables of the kit, and
it runs without ngspice.

`python3 -m ortolan margins design/ccls_rx.sizing.yaml` prints the margin
table, names the worst case and what limits it, lists the predicted figures
that miss a row of the specification, and writes the same as JSON
(build/margins/margins.json by default). `--corners` restricts the corners
and `--faults` adds the specification's two faults.

## Device tables

`make tables` runs `python3 -m ortolan.tables` once for each flavour
(nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt) and each of the eleven
process and temperature pairs of the limits file, and writes
build/tables/FLAVOUR/PROCESS_TEMP.npz. Each file holds every device of the
base file design/ccls_rx.base.yaml and every geometry that the search of
ortolan size can give a searched device, each at its own width and finger
count, so that every sizing the search writes is covered; the tables
follow the base file, not the generated sizing. Each width keeps its own
finger count because the kit's corner and
mismatch shifts follow the whole width (at fs, 125 C an nfet_01v8 of eight
0.42 um fingers has a threshold 67 mV below that of one finger of the same
width). ngspice runs these devices with `ngbehavior=hsa`, which the sign-off
sets too; without it a device of several fingers is wrong by orders of
magnitude.

| Quantity | Grid |
|---|---|
| drain and source terminal currents per um | vgs -0.4 to 2.8 V and vds 0 to 2.8 V in 0.05 V steps, vsb -1.2 to 1.8 V in 0.3 V steps |
| the nine intrinsic capacitances of BSIM4 (cgg, cgd, cgs, cdg, cdd, cds, csg, csd, css) and the gate, drain and source charges per um | vgs in 0.2 V steps, vds in 0.05 V steps, vsb -0.6, 0, 0.6 and 1.2 V |
| drain and source junction capacitance per um | at vgs 0.9 V, vds 0.9 V |

A negative vsb forward-biases the source junction, so the model keeps the
clamp of a top plate that swings beyond a rail, and beyond the grid each
quantity continues linearly. For a pfet the tables hold magnitudes (vsg,
vsd, vbs). build/tables/passives.json holds the bias resistor and the MIM
unit at each corner's library section and temperature, and
build/tables/mismatch.json the spread of the gate voltage of each device
over 40 samples of the kit's local mismatch (tt_mm, seed 1) at 1 and
20 uA/um, for the devices of the base file; a geometry of the search takes
the spread of its flavour and length at the nearest width, scaled by the
square root of the width. The tables of the first sizing (tests/cases/ccls_rx_466f310.sizing.yaml)
are written alongside. With the geometries of the search, the width of
the compensation input stage among them, the 44 tables and the mismatch
file took 6 min 20 s on seven cores, 37 minutes of CPU (make -j7 tables
at the commit that added that axis).

`python3 -m ortolan size` builds every table that its target's corners
need and build/tables lacks or holds older than the base file, the first
sizing, ortolan/tables.py or ortolan/space.py, by the Makefile's rule of
the device tables (`make tables-at`, several at once with `--jobs`, one
ngspice process each). Passives at a library section
and temperature that passives.json lacks are simulated by the same deck and
kept as build/tables/passives/SECTION_TEMP.json.

## Circuit

The model solves the nodes of both receiver paths (X, A1, A2, SET1, SET2
and the gates up to DET), the compensation stage (XC, PC, PD, NC, ND) and
the latch with its output buffer, 48 nodes in all. CSET, CRST and CCM couple
the top plates to plates that move by VPS, VPR and VCC less VSW. The bias
core, the replicas of the input stages and the cascode biases are solved
once for each corner, with the bias resistor of the corner, and then held,
since their nodes are decoupled by capacitors far larger than the gates
they feed.

The transient is backward Euler on the node charges, with two Newton steps
per time step, 2 ps for the first 0.6 ns and 8 ps after. The charge of a
node is the sum of the BSIM4 gate, drain and source charges of the
transistors on it, read from the tables at the operating point, and of its
junction and coupling capacitors; the full matrix of the intrinsic
capacitances is the Newton step's slope. Charge matters where a
capacitance falls steeply with the swing. IUP rests in triode, and its
drain capacitance of 27 fF falls to 1 fF within 0.25 V: a 200 uA, 20 ps
step into SET2 at tt moves it by 0.251 V in ngspice, 0.259 V in the model
on charges, and 0.150 V in the model of commit 05560bc, which integrated
capacitance times the voltage step on a 0.2 V grid of the capacitances.

## Figures

| Figure | How the model finds it |
|---|---|
| trip slew of each state and polarity | ramps on the ladder 5 to 400 V/ns in ratios of 1.5, then three steps between the last slew held and the first that flipped; a ramp flips the latch when OUT crosses half the supply, as in the trip-slew bench |
| glitch at 20 V/ns | highest SET1 of a rising ramp and lowest SET2 of a falling ramp, set path |
| edge excursion and width | one VPS edge at rest, and one edge 0.1 ns into a 20 V/ns ramp of the polarity whose detector is live |
| edge sets the latch | the same single edges, judged by OUT: the pulse test through the gates and the latch themselves |
| delay | a set burst from the low state and a reset burst from the high state at VCC 1.6 and 1.98 V, the worse of the two, from the 50 % point of the first edge to OUT at half the supply |
| iq | VDDH current of the operating point |
| 3-sigma trip slew | the ramps again with each compensation copy weaker than its diode by three sigma of the copy pair and the path mirror together, from the kit's mismatch at 20 uA/um |
| limit | lag when the trip lies below 0.85 of the quasi-static trip (the slew at which SET1 or SET2 reaches its gate's threshold with the ramp held for ever), headroom when the compensation diode then carries less than 0.9 of m C S, residual otherwise |

## Against simulation, generated sizing

The sizing that `python3 -m ortolan size specs/ccls_rx.yaml` chose (k 0.25,
mirrors 0.5 um long, IDWN 20 uA, IUP 15 uA, MB1P 6 um, MIN 1 um) was run
through the same comparison: the model of the commit that added the search
(`make margins-check`, 361 s of CPU for the three corners with the faults),
the hold and transfer benches from `signoff sim` and the trip-slew bench at
each corner, and `python3 -m ortolan.compare` on the lot.

| Corner | Figure | Model | Simulated | Model / simulated | Within 30 % |
|---|---|--:|--:|--:|---|
| tt | trip_high_rise_vns | 134 | 129 | 1.04 | yes |
| tt | trip_high_fall_vns | 400 | 400 | 1.00 | yes |
| tt | trip_low_rise_vns | 134 | 129 | 1.04 | yes |
| tt | trip_low_fall_vns | 400 | 400 | 1.00 | yes |
| tt | glitch_set1_rise20_pct | 34.2 | 35.4 | 0.97 | yes |
| tt | glitch_set2_fall20_pct below the supply | 20.7 | 26.2 | 0.79 | yes |
| tt | edge_set1_rest_pct | 98.6 | 94.3 | 1.05 | yes |
| tt | edge_set2_rest_pct below the supply | 99.3 | 99 | 1.00 | yes |
| tt | edge_set1_rest_width_ns | 0.817 | 0.929 | 0.88 | yes |
| tt | edge_set2_rest_width_ns | 0.907 | 1.03 | 0.88 | yes |
| tt | edge_set1_rise20_pct | 100 | 96.5 | 1.04 | yes |
| tt | edge_set2_fall20_pct below the supply | 101 | 101 | 1.00 | yes |
| tt | iq_ua | 128 | 117 | 1.10 | yes |
| tt | delay_ns@vddl=1.6 | 0.421 | 0.611 | 0.69 | no |
| tt | delay_ns@vddl=1.98 | 0.405 | 0.587 | 0.69 | no |
| tt | detector1_edges (an edge sets the latch) | 1 | 1 | - | yes |
| tt | detector2_edges (an edge sets the latch) | 1 | 1 | - | yes |
| sf_1v98_125c | trip_high_rise_vns | 110 | 111 | 0.99 | yes |
| sf_1v98_125c | trip_high_fall_vns | 400 | 400 | 1.00 | yes |
| sf_1v98_125c | trip_low_rise_vns | 99.2 | 105 | 0.94 | yes |
| sf_1v98_125c | trip_low_fall_vns | 400 | 400 | 1.00 | yes |
| sf_1v98_125c | glitch_set1_rise20_pct | 54.2 | 53.4 | 1.02 | yes |
| sf_1v98_125c | glitch_set2_fall20_pct below the supply | 19.7 | 25.2 | 0.78 | yes |
| sf_1v98_125c | edge_set1_rest_pct | 97.8 | 92 | 1.06 | yes |
| sf_1v98_125c | edge_set2_rest_pct below the supply | 99 | 98.6 | 1.00 | yes |
| sf_1v98_125c | edge_set1_rest_width_ns | 0.855 | 0.959 | 0.89 | yes |
| sf_1v98_125c | edge_set2_rest_width_ns | 0.921 | 1.02 | 0.90 | yes |
| sf_1v98_125c | edge_set1_rise20_pct | 104 | 103 | 1.01 | yes |
| sf_1v98_125c | edge_set2_fall20_pct below the supply | 101 | 101 | 1.00 | yes |
| sf_1v98_125c | iq_ua | 158 | 146 | 1.08 | yes |
| sf_1v98_125c | delay_ns@vddl=1.6 | 0.403 | 0.572 | 0.70 | yes |
| sf_1v98_125c | delay_ns@vddl=1.98 | 0.383 | 0.52 | 0.74 | yes |
| sf_1v98_125c | detector1_edges (an edge sets the latch) | 1 | 1 | - | yes |
| sf_1v98_125c | detector2_edges (an edge sets the latch) | 1 | 1 | - | yes |
| ss_1v60_m40c | trip_high_rise_vns | 148 | 146 | 1.01 | yes |
| ss_1v60_m40c | trip_high_fall_vns | 400 | 400 | 1.00 | yes |
| ss_1v60_m40c | trip_low_rise_vns | 148 | 146 | 1.01 | yes |
| ss_1v60_m40c | trip_low_fall_vns | 400 | 400 | 1.00 | yes |
| ss_1v60_m40c | glitch_set1_rise20_pct | 24.8 | 29.5 | 0.84 | yes |
| ss_1v60_m40c | glitch_set2_fall20_pct below the supply | 13.8 | 22.4 | 0.61 | no |
| ss_1v60_m40c | edge_set1_rest_pct | 97.8 | 92.8 | 1.05 | yes |
| ss_1v60_m40c | edge_set2_rest_pct below the supply | 99.6 | 99.1 | 1.00 | yes |
| ss_1v60_m40c | edge_set1_rest_width_ns | 0.71 | 0.816 | 0.87 | yes |
| ss_1v60_m40c | edge_set2_rest_width_ns | 0.866 | 1.03 | 0.84 | yes |
| ss_1v60_m40c | edge_set1_rise20_pct | 101 | 99 | 1.02 | yes |
| ss_1v60_m40c | edge_set2_fall20_pct below the supply | 101 | 101 | 1.00 | yes |
| ss_1v60_m40c | iq_ua | 62.8 | 57.1 | 1.10 | yes |
| ss_1v60_m40c | delay_ns@vddl=1.6 | 0.593 | 0.835 | 0.71 | yes |
| ss_1v60_m40c | delay_ns@vddl=1.98 | 0.577 | 0.836 | 0.69 | no |
| ss_1v60_m40c | detector1_edges (an edge sets the latch) | 1 | 1 | - | yes |
| ss_1v60_m40c | detector2_edges (an edge sets the latch) | 1 | 1 | - | yes |

47 of 51 figures agree within 30 %; 4 miss.

The rising trip slews agree within 6 % and the falling ones both run out at
400 V/ns, in the model and the trip-slew bench alike. The misses are the
delay, 0.69 of the transfer bench at tt and at ss_1v60_m40c with VCC
1.98 V and 0.70 to 0.74 elsewhere, as with the hand sizing, and the SET2
glitch of a falling ramp at ss_1v60_m40c, 13.8 % below the supply in the
model against 22.4 % in the bench. With IUP at half width the model still
holds 121 V/ns at tt and 81 V/ns at sf_1v98_125c, where the sign-off's
fault run fails cmti_static; the open CCM path gives 0 V/ns at all three
corners, as in the sign-off.

## Against simulation, hand sizing

The comparison below was written by
`python3 -m ortolan.compare build/margins/check.json build/margins/sim tt sf_1v98_125c ss_1v60_m40c`
from these runs, all of the design of commit 03274ea (the sizing and
schematics are unchanged in commit 57165f2) with the model of commit
57165f2:

- the model: `python3 -m ortolan margins design/ccls_rx.sizing.yaml --corners tt,sf_1v98_125c,ss_1v60_m40c --faults --json build/margins/check.json`;
- trip slews and excursions: `make tripslew CORNER=...` at the three corners (doc/reports/tripslew.md, 10 ps largest step);
- iq: `signoff sim signoff/ccls_rx.toml hold --schematic --corner ... --samples 0`;
- delay and the detector counts: `signoff sim signoff/ccls_rx.toml transfer --schematic --corner ...`.

An excursion below the supply is compared as its distance from the supply.
`make margins-check` makes all of these runs and the table again.

| Corner | Figure | Model | Simulated | Model / simulated | Within 30 % |
|---|---|--:|--:|--:|---|
| tt | trip_high_rise_vns | 134 | 126 | 1.06 | yes |
| tt | trip_high_fall_vns | 400 | 183 | 2.19 | no |
| tt | trip_low_rise_vns | 121 | 119 | 1.01 | yes |
| tt | trip_low_fall_vns | 400 | 167 | 2.39 | no |
| tt | glitch_set1_rise20_pct | 34.1 | 35.8 | 0.95 | yes |
| tt | glitch_set2_fall20_pct below the supply | 36 | 39.6 | 0.91 | yes |
| tt | edge_set1_rest_pct | 97.8 | 94.4 | 1.04 | yes |
| tt | edge_set2_rest_pct below the supply | 99.5 | 99.3 | 1.00 | yes |
| tt | edge_set1_rest_width_ns | 0.61 | 0.689 | 0.89 | yes |
| tt | edge_set2_rest_width_ns | 0.877 | 1.02 | 0.86 | yes |
| tt | edge_set1_rise20_pct | 99.7 | 97.7 | 1.02 | yes |
| tt | edge_set2_fall20_pct below the supply | 100 | 100 | 1.00 | yes |
| tt | iq_ua | 139 | 127 | 1.10 | yes |
| tt | delay_ns@vddl=1.6 | 0.404 | 0.587 | 0.69 | no |
| tt | delay_ns@vddl=1.98 | 0.39 | 0.547 | 0.71 | yes |
| tt | detector1_edges (an edge sets the latch) | 1 | 1 | - | yes |
| tt | detector2_edges (an edge sets the latch) | 1 | 1 | - | yes |
| sf_1v98_125c | trip_high_rise_vns | 99.2 | 96.5 | 1.03 | yes |
| sf_1v98_125c | trip_high_fall_vns | 400 | 216 | 1.85 | no |
| sf_1v98_125c | trip_low_rise_vns | 89.8 | 88.2 | 1.02 | yes |
| sf_1v98_125c | trip_low_fall_vns | 400 | 186 | 2.15 | no |
| sf_1v98_125c | glitch_set1_rise20_pct | 59.5 | 57.3 | 1.04 | yes |
| sf_1v98_125c | glitch_set2_fall20_pct below the supply | 37.8 | 41.2 | 0.92 | yes |
| sf_1v98_125c | edge_set1_rest_pct | 97 | 92.8 | 1.05 | yes |
| sf_1v98_125c | edge_set2_rest_pct below the supply | 99.4 | 99.1 | 1.00 | yes |
| sf_1v98_125c | edge_set1_rest_width_ns | 0.643 | 0.714 | 0.90 | yes |
| sf_1v98_125c | edge_set2_rest_width_ns | 0.888 | 1.02 | 0.87 | yes |
| sf_1v98_125c | edge_set1_rise20_pct | 104 | 103 | 1.01 | yes |
| sf_1v98_125c | edge_set2_fall20_pct below the supply | 100 | 100 | 1.00 | yes |
| sf_1v98_125c | iq_ua | 170 | 158 | 1.08 | yes |
| sf_1v98_125c | delay_ns@vddl=1.6 | 0.379 | 0.549 | 0.69 | no |
| sf_1v98_125c | delay_ns@vddl=1.98 | 0.364 | 0.511 | 0.71 | yes |
| sf_1v98_125c | detector1_edges (an edge sets the latch) | 1 | 1 | - | yes |
| sf_1v98_125c | detector2_edges (an edge sets the latch) | 1 | 1 | - | yes |
| ss_1v60_m40c | trip_high_rise_vns | 148 | 143 | 1.04 | yes |
| ss_1v60_m40c | trip_high_fall_vns | 400 | 400 | 1.00 | yes |
| ss_1v60_m40c | trip_low_rise_vns | 148 | 143 | 1.04 | yes |
| ss_1v60_m40c | trip_low_fall_vns | 400 | 400 | 1.00 | yes |
| ss_1v60_m40c | glitch_set1_rise20_pct | 22.8 | 28.4 | 0.80 | yes |
| ss_1v60_m40c | glitch_set2_fall20_pct below the supply | 24.5 | 33.1 | 0.74 | yes |
| ss_1v60_m40c | edge_set1_rest_pct | 96.7 | 92.6 | 1.04 | yes |
| ss_1v60_m40c | edge_set2_rest_pct below the supply | 99.7 | 99.5 | 1.00 | yes |
| ss_1v60_m40c | edge_set1_rest_width_ns | 0.546 | 0.622 | 0.88 | yes |
| ss_1v60_m40c | edge_set2_rest_width_ns | 0.836 | 1.01 | 0.83 | yes |
| ss_1v60_m40c | edge_set1_rise20_pct | 100 | 98.8 | 1.01 | yes |
| ss_1v60_m40c | edge_set2_fall20_pct below the supply | 100 | 100 | 1.00 | yes |
| ss_1v60_m40c | iq_ua | 66.3 | 60.6 | 1.09 | yes |
| ss_1v60_m40c | delay_ns@vddl=1.6 | 0.581 | 0.835 | 0.70 | no |
| ss_1v60_m40c | delay_ns@vddl=1.98 | 0.567 | 0.839 | 0.67 | no |
| ss_1v60_m40c | detector1_edges (an edge sets the latch) | 1 | 1 | - | yes |
| ss_1v60_m40c | detector2_edges (an edge sets the latch) | 1 | 1 | - | yes |

43 of 51 figures agree within 30 %; 8 miss.

The trip slews of the rising ramps, which set the static CMTI of this
sizing, agree within 6 % at all three corners, the glitches of both
polarities within 26 %, and the edge figures and iq as the table shows.
The misses are the falling trip slews and the delay:

- The model holds every falling ramp up to 400 V/ns at tt and
  sf_1v98_125c, where the bench flips at 167 to 216 V/ns, although it puts
  the SET2 glitch of a falling 20 V/ns ramp within 26 % of the bench. With
  IUP at half width the model's SET2 falls to 0.81 V at 24 V/ns, at the
  SET2 inverter's threshold of 44 %, and its output reaches only 43 % of the
  supply, where the bench flips; the falling side therefore sits at the
  threshold, where a few tens of millivolts decide. The cause of the
  difference was not found.
- The delay comes out 29 to 33 % short at all three corners, four of six
  figures just outside 30 %. Where the time is lost was not traced.

## Hand calculations

Each kind of figure is held against a hand calculation or a second
simulation by tests/test_margins.py and tests/test_tables.py:

| Figure | Check |
|---|---|
| common-mode current | a plate ramped at 20 V/ns through 100 fF into 1 kOhm gives 2 V, C S R, within 0.1 % |
| inverter threshold | square-law devices against the closed-form switching point within 10 mV, and the SET1 buffer's first inverter from the committed tt tables against an ngspice sweep within 20 mV |
| mirror current | a diode fed through a resistor and an output at k = 0.375 carries k times the input within 2 % |
| table currents and capacitance | one nfet, one pfet and one eight-finger nfet against a direct ngspice operating point within 1 %, cgg included |
| iq and delay | the bench comparison above |

## First sizing

With the sizing of the first schematic (commit 466f310, kept as
tests/cases/ccls_rx_466f310.sizing.yaml), the model names sf_1v98_125c and
a rising ramp as the worst case at the 19 corners, as that sign-off did
(10 V/ns there). The test that holds this needs the full tables, so it is
marked `tables` and run by `make test-tables`, not by CI (9 min 20 s on one
core once the tables exist, at commit 57165f2).

## Faults

| Fault | Model at tt | Simulated at tt |
|---|---|---|
| IUP at half width | 121 V/ns (rising 121, falling 269) | trip-slew bench: falling 24.5 and 23.9 V/ns, rising 125.6 and 119.4 V/ns; hold bench: 20 V/ns (doc/reports/hold.md) |
| CCM path open | 0 V/ns | 0 V/ns (hold bench) |

The model predicts the open CCM path and misses the half-width IUP, which
acts on the falling side that the model does not yet hold.

## Every corner

`python3 -m ortolan margins design/ccls_rx.sizing.yaml` at commit 57165f2,
1389 s of CPU on one core. Trip slews in V/ns (400 where no ramp of the
ladder flipped the latch), gate thresholds in percent of VDDH - VSSH.

| Corner | iq uA | SET1 gate % | SET2 gate % | high rise | high fall | low rise | low fall | 3-sigma rise | 3-sigma fall | limit rise | delay 1.6 V ns | delay 1.98 V ns |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|---|--:|--:|
| tt | 139 | 54 | 44 | 134 | 400 | 121 | 400 | 81 | 7 | headroom | 0.404 | 0.390 |
| ss_1v60_m40c | 66 | 49 | 44 | 148 | 400 | 148 | 400 | 121 | 400 | headroom | 0.581 | 0.567 |
| ss_1v60_125c | 164 | 59 | 47 | 400 | 400 | 400 | 400 | 121 | 7 | headroom | 0.605 | 0.589 |
| ss_1v98_m40c | 95 | 50 | 42 | 148 | 400 | 148 | 400 | 121 | 7 | headroom | 0.400 | 0.386 |
| ss_1v98_125c | 204 | 60 | 43 | 400 | 400 | 163 | 400 | 121 | 7 | headroom | 0.468 | 0.452 |
| ff_1v60_m40c | 88 | 50 | 44 | 110 | 400 | 110 | 400 | 81 | 269 | headroom | 0.382 | 0.370 |
| ff_1v60_125c | 186 | 61 | 47 | 81 | 400 | 74 | 400 | 55 | 7 | headroom | 0.419 | 0.404 |
| ff_1v98_m40c | 119 | 52 | 41 | 134 | 400 | 121 | 400 | 121 | 25 | headroom | 0.283 | 0.271 |
| ff_1v98_125c | 229 | 62 | 42 | 99 | 362 | 90 | 297 | 55 | 7 | headroom | 0.340 | 0.325 |
| sf_1v60_m40c | 50 | 43 | 39 | 110 | 400 | 110 | 400 | 81 | 400 | lag | 0.468 | 0.455 |
| sf_1v60_125c | 141 | 54 | 43 | 90 | 400 | 81 | 400 | 55 | 7 | lag | 0.471 | 0.456 |
| sf_1v98_m40c | 59 | 46 | 38 | 110 | 400 | 110 | 400 | 81 | 400 | lag | 0.332 | 0.318 |
| sf_1v98_125c | 170 | 56 | 39 | 99 | 400 | 90 | 400 | 5 | 7 | lag | 0.379 | 0.364 |
| fs_1v60_m40c | 99 | 55 | 49 | 148 | 400 | 148 | 400 | 121 | 25 | headroom | 0.490 | 0.477 |
| fs_1v60_125c | 205 | 65 | 51 | 400 | 400 | 134 | 400 | 81 | 11 | headroom | 0.538 | 0.521 |
| fs_1v98_m40c | 142 | 56 | 45 | 163 | 400 | 163 | 362 | 121 | 7 | headroom | 0.348 | 0.334 |
| fs_1v98_125c | 259 | 65 | 46 | 400 | 297 | 134 | 199 | 81 | 5 | headroom | 0.421 | 0.404 |
| tt_rchigh_1v60_125c | 146 | 59 | 47 | 81 | 400 | 74 | 400 | 55 | 5 | headroom | 0.492 | 0.477 |
| tt_rclow_1v98_m40c | 126 | 51 | 42 | 180 | 400 | 180 | 400 | 121 | 11 | headroom | 0.340 | 0.326 |

The model's least static CMTI is 74 V/ns at ff_1v60_125c (low state, rising
ramp, limited by headroom), against 75 V/ns at the hot corners in the
sign-off's hold ladder and 88 V/ns at sf_1v98_125c in the trip-slew bench.
The 3-sigma trip slews fall to 5 to 11 V/ns at most corners, far below
the sign-off's 40 samples at tt (least 75 V/ns) and at sf_1v98_125c (least
50 V/ns). The 3-sigma case weakens both copies of a polarity by three sigma
of the copy pair and the mirror together (4.5 % for the PMOS copies and
10.4 % for the NMOS copies at tt), which lies beyond the extreme of 40
samples, and on the falling side it rests on the part of the model that
misses above.

## Run time

The 19 corners take 1389 s of CPU without the faults, far from the 10 s
that the tool is meant to take, and the three corners of the comparison 330
s with the faults. Most of the time goes to the table lookups of about 100
transistors in some 1500 lanes over 500 to 1000 time steps, twice a step
since the model integrates charge. The first sizing's test, with the ramps
alone at 19 corners, takes 9 min 20 s.

## Left out

- The bias nodes, the replica biases and the cascode biases are held during
  a transient.
- The latch race when SET and RESET assert together is modelled only as
  far as both paths are identical: mismatch between the paths is not.
- The model does not include the layout's parasitics; it follows the
  schematic.
- The 3-sigma case is a stacked corner of the copies, not a distribution.
