# The extracted receiver

The rows of the whole receiver are judged on the project's own extraction
of the top cell, build/pex/ccls_rx.spice, which `make pex` writes from
build/gds/ccls_rx.gds in four steps.

1. `python3 -m layout.flat` flattens the top cell with KLayout and keeps only
   the top cell's own labels. Magic's resistance extraction crashes on a
   cell that Magic flattened, and on subcell labels that name two nets
   alike (A1 of both paths).
2. layout/extract.tcl extracts the flat cell twice with Magic: once with
   every capacitance, coupling and to the substrate, and no resistance, and
   once with `extresist`, which writes the resistor networks of the
   labelled nets.
3. `python3 -m ortolan.parasitics` (ortolan/rails.py) takes the devices and
   every capacitor from the first run. VDDH and VSSH keep their resistor
   networks from the second run, rails and wells alike. Resistors under
   0.05 ohm are shorted, because the tub's whole charging current drops less
   than 2.5 mV across one, and every node that is neither a device terminal
   nor a port is eliminated exactly (star to mesh) wherever that adds no
   resistor. Every other net is one node.
4. The tub's capacitance to the substrate, which the first run puts on the
   VDDH port, is spread over the VDDH nodes in proportion to the capacitance
   that the second run gives each node. A lump on the port would cross no
   metal and hide the drop of the rails.

The netlist holds 430 instances (405 transistor fingers and 25 capacitor
units), 8088 resistors (VDDH 1006, VSSH 7082) and 1205 capacitors. No fingers
merge, because each finger's rail terminals are nodes of their own. The
sign-off checks that the netlist matches the schematic and holds Magic's
capacitance (pex: 5180 fF of wiring). The sign-off runs ngspice with the
KLU solver on every bench (signoff/ccls_rx.toml): on the hold bench at
ff_1v60_125c it took 1 min 54 s against 3 min 47 s for ngspice's own
solver, and the waves of the two runs differed by at most 0.2 uV.

Unless a table says otherwise, the figures come from the sign-off run of
the working tree on top of commit 8c5e57b that this report was committed
with (`signoff run signoff/ccls_rx.toml`, 40 min 53 s of wall time and
264 min of processor time on eight cores).

## Rows on the extracted receiver

The whole receiver's rows run on the own extraction. The own rows of the
capacitor array, the path at rest and the bias cells run on those cells as
the sign-off extracts them. The schematic column comes from `signoff sim
signoff/ccls_rx.toml BENCH --schematic` for every bench of the tree of
commit 57b0aa8, whose sizing is the present one, with the hold ladder then
reaching 200 V/ns. The schematic figures of cmti_high_rise_hot come from `signoff sim
signoff/ccls_rx.toml hold --corner C --schematic --samples 0` of the
present tree.

| Row | Limit | Extracted: worst (where) | Schematic: worst (where) | On the extracted receiver |
|---|---|---|---|---|
| delay | at most 2.5 ns | 3.61 ns (ss_1v60_125c, vddl 1.6 V) | 0.871 ns (ss_1v60_125c, vddl 1.6 V) | missed at 18 of 38 |
| cmti_static | at least 20 V/ns | 30 V/ns (ff_1v60_m40c, tt_rchigh_1v60_125c) | 75 V/ns (ff_1v60_125c) | met |
| cmti_static_mc | at least 20 V/ns, 40 samples at tt | 50 V/ns in every sample | 100 V/ns in every sample | met |
| cmti_dynamic | at least 5 V/ns | 0 V/ns (tt, vddl 1.6 V) | 5 V/ns everywhere | missed at 36 of 38 |
| iq | at most 300 uA | 215.5 uA (fs_1v98_125c) | 226.5 uA (fs_1v98_125c) | met |
| pwm_missed | at most 0 | 0 everywhere | 0 everywhere | met |
| cmti_static_stretch | at least 50 V/ns (stretch) | 30 V/ns (ff_1v60_m40c, tt_rchigh_1v60_125c) | 75 V/ns (ff_1v60_125c) | missed at 2 of 19 |
| delay_stretch | at most 1.5 ns (stretch) | 3.61 ns (ss_1v60_125c, vddl 1.6 V) | 0.871 ns (ss_1v60_125c, vddl 1.6 V) | missed at 35 of 38 |
| area_stretch | at most 20 000 um2 (stretch) | 29 279 um2 | | missed |
| rest_edges_set1 | at least 1 | 0 (ss_1v60_m40c, vddl 1.6 V) | 1 (ff_1v60_m40c, vddl 1.6 V) | missed at 12 of 38 |
| rest_edges_set2 | at least 1 | 0 (ss_1v60_m40c, vddl 1.98 V) | 1 (ff_1v60_m40c, vddl 1.6 V) | missed at 10 of 38 |
| cmti_static_mc_hot | at least 20 V/ns, 40 samples at sf_1v98_125c | 50 V/ns (37 samples; 75 V/ns in 3) | 75 V/ns (sample 2) | met |
| cmti_high_rise_hot | at least 20 V/ns, rising ramps with the latch high at ff_1v60_125c and tt_rchigh_1v60_125c | 30 V/ns (tt_rchigh_1v60_125c); 50 V/ns at ff_1v60_125c | 75 V/ns at both | met |
| ccm_balance_set | -1 to 1 % (cap_array) | +0.083 % (tt_rclow_1v98_m40c) | 0.00005 % (no strays) | met |
| ccm_balance_rst | -1 to 1 % (cap_array) | -0.032 % (tt_rclow_1v98_m40c) | 0.00005 % (no strays) | met |
| rest_det | at most 10 % (rx_path) | 0.021 % (ff_1v98_125c) | 0.019 % (ff_1v98_125c) | met |
| rest_set1 | at most 20 % (rx_path) | 7.29 % (fs_1v98_125c) | 7.01 % (ff_1v98_125c) | met |
| rest_set2 | at least 80 % (rx_path) | 92.75 % (ff_1v98_125c) | 92.88 % (ff_1v98_125c) | met |
| bias_unit_n | 3.3 to 7.6 uA (bias) | 3.80 (ff_1v60_m40c) to 6.87 uA (fs_1v98_125c) | 3.50 (sf_1v60_m40c) to 7.23 uA (fs_1v98_125c) | met |
| bias_unit_p | 3.3 to 7.6 uA (bias) | 3.80 (sf_1v60_m40c) to 6.76 uA (fs_1v98_125c) | 3.47 (sf_1v60_m40c) to 7.09 uA (fs_1v98_125c) | met |
| por_margin_fast | at least 1 ns (por) | 3511 ns (sf_1v60_125c) | 3532 ns (fs_1v60_125c) | met |
| por_margin_slow | at least 1 ns (por) | 1197 ns (ff_1v60_125c) | 1219 ns (ff_1v60_125c) | met |

The capacitance of the drawn receiver slows its edge detection: the delay
grows three to four times, and the detectors miss the edges of the dynamic
ladder and some edges of the bursts at rest. The sizing was found on the
schematic and takes no wiring capacitance into account, so these rows stay
open. The rails' resistance adds to it. The transfer bench on a
capacitance-only netlist of the same layout, with VDDH and VSSH one node
each (`python3 -m ortolan.parasitics build/pex/ccls_rx.c.spice OUT`
without `--resistance`, run with `signoff sim` through a copy of the
configuration at every corner), gave a delay of 3.48 ns at ss_1v60_125c
with 15 of 38 over 2.5 ns, cmti_dynamic 5 V/ns at sf_1v98_m40c with vddl
1.98 V alone, and no edge at rest in 12 cases of SET1 and 6 of SET2, which
are the figures of the layout before its pfet rows got their body lines.

| Transfer rows | Capacitance only | Rails' and wells' resistance kept |
|---|---|---|
| delay, worst | 3.48 ns (ss_1v60_125c, vddl 1.6 V) | 3.61 ns (the same) |
| delay over 2.5 ns | 15 of 38 | 18 of 38 |
| cmti_dynamic at 5 V/ns | 1 of 38 | 2 of 38 (ff_1v98_m40c and sf_1v98_m40c, vddl 1.98 V) |
| rest_edges_set1 at 0 | 12 of 38 | 12 of 38 |
| rest_edges_set2 at 0 | 6 of 38 | 10 of 38 |

The static CMTI, which reached the top of the ladder (200 V/ns) at every
corner on the capacitance-only extraction of the earlier layout (sign-off
run of commit 57b0aa8), is 30 to 75 V/ns, and the high state is the weak
one: a rising
ramp flips it at the next step at every corner (doc/reports/hold.md, On the
extracted receiver).

## Drops of the rails

A VSW ramp charges the tub's junction to the substrate through the VDDH
pin: 2481 fF, so 49.6 mA at 20 V/ns. The table gives the DC solution of the
VDDH network with that current drawn from each node in the proportion of
its share of the tub's capacitance and the port at 0 V, made on the layout
of this report by a one-off NumPy script that is not kept in the
repository. The unreduced column solves the whole network of Magic's
resistance run (23 000 resistors), the reduced column the network of
build/pex/ccls_rx.spice, with the same script.

| Terminals at 20 V/ns | Unreduced (mV) | Reduced (mV) |
|---|--:|--:|
| sources of M1 and M2, set path | -27.6 to -27.5 | -27.5 to -27.4 |
| sources of M1 and M2, reset path | -15.9 to -15.7 | -15.8 to -15.6 |
| sources of the PMOS copies in comp_input | -46.2 to -43.5 | -46.1 to -43.4 |
| bodies of M1, M2 and the copies | -301 to -196 | |

The sources drop only because the spread puts part of the tub's
capacitance on nodes of the supply metal, whose capacitance in fact faces
the well of the same net. With the tub's capacitance on the well's nodes
alone (nodes whose every resistor is above 50 ohm), the sources of M1 and
of the copies sit 2.4 to 3.2 mV below the port and the bodies of M1 0.37 V.
The bodies carry the drop: at 20 V/ns the junctions between the pfet
sources and their wells are forward-biased by 0.2 to 0.37 V, and at the
stretch row's 50 V/ns by about 0.5 to 0.9 V.

## The sign-off's RC extraction

The sign-off's own RC extraction of the top cell (`signoff extract` through
a copy of the configuration without `extracted`) keeps the resistance of
every net and writes each net's capacitance as four equal lumps on nodes
picked by name. The hold bench on it, `signoff sim ... hold --corner C
--samples 0` with the ladder then reaching 200 V/ns, gave:

| Corner | cmti_high_rise_vns, sign-off's RC extraction | the same, own extraction |
|---|--:|--:|
| ff_1v60_125c | 20 | 50 |
| tt_rchigh_1v60_125c | 20 | 30 |

Both meet cmti_high_rise_hot and cmti_static at 20 V/ns, and a rising
30 V/ns ramp flips the high latch on the sign-off's extraction at both
corners. The two extractions differ by one to two ladder steps, and the
own extraction gives the higher figure, so it is not shown fair above the
binding rows (review finding L1). The difference is not put down to where
the sign-off's extraction places its lumps: on the earlier layout it
failed at 20 V/ns with the tub's capacitance spread evenly over the VDDH
network too. The sign-off's extraction takes 11 minutes for one hold run,
so it judges no row.

## Strays to the substrate

`python3 -m ortolan.strays build/pex/ccls_rx.spice design/ccls_rx.sizing.yaml`
reads the own extraction. A ramp of the floating domain at a slew S drives
C S through each capacitance to the substrate (1 fF at 1 V/ns is 1 uA).

| Net | To the substrate (fF) | At 20 V/ns | At 200 V/ns | Against |
|---|--:|--:|--:|---|
| VDDH (the tub) | 2481 | 49.6 mA | 496 mA | |
| xset_set1, xrst_set1 | 0.174 | 3.49 uA | 34.9 uA | IDWN, 20 uA |
| xset_set2, xrst_set2 | 0.025 | 0.50 uA | 5.0 uA | IUP, 15 uA |

The tub's figure agrees with a hand calculation: the drawn deep n-well
covers 20 298 um2, which at the kit's 0.120 fF/um2 gives 2436 fF, against
2481 fF extracted with the n-well ring's part outside it. A ramp of 9 V
moves 1.6 fC through each SET1 stray, whatever its slew.

The three top-plate nets carry 20.99 fF (XSET), 21.09 fF (XRST) and 42.08
fF (XCM) of stray capacitance to GND, VPS, VPR and VCC in the whole
receiver, so XCM carries 2.005 times XSET's and 1.995 times XRST's, as the
balance rows on the capacitor array find (CCM within 0.1 % of m CSET and m
CRST).

## Faults

The two circuit faults of the specification are built into the netlists,
the layouts and the own extraction, and the two layout faults are judged
by the own check of the tub and its rings (doc/reports/layout.md). In the
sign-off run of this report, CCM open was caught (cmti_static 0 V/ns at
every corner), and so were both layout faults. IUP at half width was not.
With it, the low state's falling ramps flip the latch one or two ladder
steps earlier (75 V/ns against 150 V/ns at tt), but the high state, which
sets cmti_static and does not lean on IUP, is untouched, so cmti_static
reads the same 30 to 75 V/ns at every corner.
Review finding R7 had found that a receiver with margin at the stretch row
cannot fail cmti_static with IUP at half width. The fault stays open in
signoff/pending.

## Area

The top cell measures 167.69 um by 174.60 um, 29 279 um2 against the
stretch row's 20 000 um2. The tub holds empty area beside the POR, the
latch and the bias cell, and the ground ring around the tub and the array
together takes the width of the tub down to the array.
