# The extracted receiver

The rows of the whole receiver are judged on the project's own extraction
of the top cell, build/pex/ccls_rx.spice, which `make pex` writes from
build/gds/ccls_rx.gds. layout/extract.tcl flattens the top cell in Magic
and extracts it with every capacitance, coupling and to the substrate, and
no wire resistance, and `python3 -m ortolan.parasitics` writes every set of
parallel fingers as one instance with m and mult equal to the finger count
(405 fingers in 161 instances, 628 capacitors). The sign-off checks that
this netlist matches the schematic and holds Magic's capacitance (pex:
5180 fF of wiring). Unless a table says otherwise, the figures come from
the sign-off run of `.ci/run` at commit 57b0aa8 on a clean clone (25 min
31 s for the whole of CI on eight cores).

## Rows on the extracted receiver

The whole receiver's rows run on the own extraction. The own rows of the
capacitor array, the path at rest and the bias cells run on those cells as
the sign-off extracts them. The schematic column comes from `signoff sim
signoff/ccls_rx.toml BENCH --schematic` for every bench of the same tree.

| Row | Limit | Extracted: worst (where) | Schematic: worst (where) | On the extracted receiver |
|---|---|---|---|---|
| delay | at most 2.5 ns | 3.48 ns (ss_1v60_125c, vddl 1.6 V) | 0.871 ns (ss_1v60_125c, vddl 1.6 V) | missed at 15 of 38 |
| cmti_static | at least 20 V/ns | 200 V/ns at every corner | 75 V/ns (ff_1v60_125c) | met |
| cmti_static_mc | at least 20 V/ns, 40 samples at tt | 200 V/ns in every sample | 100 V/ns in every sample | met |
| cmti_dynamic | at least 5 V/ns | 0 V/ns (tt, vddl 1.6 V) | 5 V/ns everywhere | missed at 37 of 38 |
| iq | at most 300 uA | 216.6 uA (fs_1v98_125c) | 226.5 uA (fs_1v98_125c) | met |
| pwm_missed | at most 0 | 0 everywhere | 0 everywhere | met |
| cmti_static_stretch | at least 50 V/ns (stretch) | 200 V/ns at every corner | 75 V/ns (ff_1v60_125c) | met |
| delay_stretch | at most 1.5 ns (stretch) | 3.48 ns (ss_1v60_125c, vddl 1.6 V) | 0.871 ns (ss_1v60_125c, vddl 1.6 V) | missed at 34 of 38 |
| area_stretch | at most 20 000 um2 (stretch) | 27 744 um2 | | missed |
| rest_edges_set1 | at least 1 | 0 (ss_1v60_m40c, vddl 1.6 V) | 1 (ff_1v60_m40c, vddl 1.6 V) | missed at 12 of 38 |
| rest_edges_set2 | at least 1 | 0 (ss_1v60_125c, vddl 1.98 V) | 1 (ff_1v60_m40c, vddl 1.6 V) | missed at 6 of 38 |
| cmti_static_mc_hot | at least 20 V/ns, 40 samples at sf_1v98_125c | 200 V/ns in every sample | 75 V/ns (sample 2) | met |
| ccm_balance_set | -1 to 1 % (cap_array) | +0.083 % (tt_rclow_1v98_m40c) | 0.00005 % (no strays) | met |
| ccm_balance_rst | -1 to 1 % (cap_array) | -0.032 % (tt_rclow_1v98_m40c) | 0.00005 % (no strays) | met |
| rest_det | at most 10 % (rx_path) | 0.021 % (ff_1v98_125c) | 0.019 % (ff_1v98_125c) | met |
| rest_set1 | at most 20 % (rx_path) | 7.29 % (fs_1v98_125c) | 7.01 % (ff_1v98_125c) | met |
| rest_set2 | at least 80 % (rx_path) | 92.75 % (ff_1v98_125c) | 92.88 % (ff_1v98_125c) | met |
| bias_unit_n | 3.3 to 7.6 uA (bias) | 3.80 (ff_1v60_m40c) to 6.87 uA (fs_1v98_125c) | 3.50 (sf_1v60_m40c) to 7.23 uA (fs_1v98_125c) | met |
| bias_unit_p | 3.3 to 7.6 uA (bias) | 3.80 (sf_1v60_m40c) to 6.76 uA (fs_1v98_125c) | 3.47 (sf_1v60_m40c) to 7.09 uA (fs_1v98_125c) | met |
| por_margin_fast | at least 1 ns (por) | 3510 ns (sf_1v60_125c) | 3532 ns (fs_1v60_125c) | met |
| por_margin_slow | at least 1 ns (por) | 1195 ns (ff_1v60_125c) | 1219 ns (ff_1v60_125c) | met |

The capacitance of the drawn receiver slows its edge detection: the delay
grows three to four times, and the detectors miss the edges of the dynamic
ladder and some edges of the bursts at rest. The sizing was found on the
schematic and takes no wiring capacitance into account, so these rows stay
open. The same capacitance slows the decision nodes against a ramp, which
is why the static CMTI climbs to the top of the hold ladder.

## Comparison with the sign-off's RC extraction

The plan allowed the benches to run on an own extraction only if one
comparison against the full RC extraction at the highest slew of the hold
ladder showed it fair. The hold bench was run at tt on each netlist with
`signoff sim ... hold --corner tt --samples 0` (the sign-off's RC
extraction through a copy of the configuration without `extracted`).

| Netlist at tt | High state, rise and fall (V/ns) | Low state, rise and fall (V/ns) | iq (uA) | X excursion (V) | SET1 ramp peak (%) | SET2 ramp low (%) |
|---|--:|--:|--:|--:|--:|--:|
| schematic | 100, 100 | 100, 100 | 117.0 | 1.33 | 84.0 | 53.6 |
| own extraction | 200, 200 | 200, 200 | 116.8 | 1.31 | 50.1 | 78.1 |
| sign-off RC extraction, rings of 0.5 um met1 | 0, 0 | 30, 30 | 116.7 | 1.78 | 114.5 | 5.7 |
| the same without the tub's four lumps | 30, 30 | 100, 75 | 116.7 | 2.24 | 110.3 | 15.0 |
| the same with rail and well resistors above 50 ohm divided by 100 | 30, 30 | 200, 200 | 116.7 | 3.40 | 115.6 | 33.5 |
| the same with the signal nets' resistance dropped | 10, 10 | 50, 50 | 116.6 | 2.17 | 119.8 | -7.4 |
| sign-off RC extraction, rings of 2 um met1 and met2 | 20, 20 | 30, 30 | 116.7 | 1.51 | 102.1 | 51.1 |
| sign-off RC extraction of the drawn top cell, with its n-tap lines | 50, 50 | 200, 150 | 116.7 | 3.55 | 156.0 | 16.0 |

The own extraction's row comes from the sign-off run of the working tree
of commit 886bfb1. The RC rows
but the last were made on the top cell before its n-tap lines were drawn,
the first four of them also before its rings were widened.

The sign-off's RC extraction writes each net's capacitance as four equal
lumps on four of its nodes. The tub's 2.3 pF to the substrate became four
lumps of 575.5 fF on VDDH nodes, two of them pfet body terminals 137 and
275 ohm (effective resistance) from the VDDH port behind the tap contacts
and the well, and an extraction of the same layout in another run put them
on other body terminals. Removing only those four capacitors from the
netlist of the first layout raised its figure from 0 to 30 V/ns, and so did
scaling every VDDH, VSSH and GND resistor above 50 ohm down 100 times.
Widening the ring metal from 0.5 um of met1 to 2 um of met1 and met2 raised
it to 20 V/ns, and the n-tap lines below the rows to 50 V/ns, so the drawn
top cell meets cmti_static and its stretch at tt on the sign-off's RC
extraction too (that run took 1041 s of processor time). The own
extraction reads 200 V/ns there, three ladder steps higher, and the
decision nodes move further on the RC extraction (SET1 to 156 % of the
supply against 50 %). The full extraction judges where its lumps land as
much as the drawing, so it cannot show whether the own extraction is fair
above the binding rows. The item stays open in signoff/pending
(`ortolan:review:L1`, a fault of the sign-off's extraction, and
`ortolan:review:K2`).

The own extraction leaves out the lateral resistance of the wells. A hand
calculation bounds it: the tub's junction is 0.12 fF/um2 and its sheet
2.2 kohm/sq, so between n-tap lines s apart the floor of the tub moves by
J R s2 / 8 in a ramp, 66 mV at 20 V/ns for s = 10 um and 0.26 V for
s = 20 um. Before the n-tap lines were drawn, every point of the tub lay
within 19.9 um of a contacted n-tap (a scan of the drawn top cell). The
lines below every row whose nfets face a gap bring the floor under those
nfets within about 8 um of a tap, measured on the drawn rows; the empty
parts of the tub, which hold no device, were not scanned again.

## Strays to the substrate

`python3 -m ortolan.strays build/pex/ccls_rx.spice design/ccls_rx.sizing.yaml`
reads the own extraction. A ramp of the floating domain at a slew S drives
C S through each capacitance to the substrate (1 fF at 1 V/ns is 1 uA).

| Net | To the substrate (fF) | At 20 V/ns | At 200 V/ns | Against |
|---|--:|--:|--:|---|
| VDDH (the tub) | 2325 | 46.5 mA | 465 mA | |
| xset_set1, xrst_set1 | 0.174 | 3.49 uA | 34.9 uA | IDWN, 20 uA |
| xset_set2, xrst_set2 | 0.023 | 0.47 uA | 4.7 uA | IUP, 15 uA |

The tub's figure agrees with a hand calculation: the drawn deep n-well
covers 18 995 um2, which at the kit's 0.120 fF/um2 gives 2279 fF, and the
n-well ring's 335 um2 outside it adds 40 fF, together 2320 fF against 2325
fF extracted. A ramp of 9 V moves 1.6 fC through each SET1 stray, whatever
its slew.

The three top-plate nets carry 20.99 fF (XSET), 21.09 fF (XRST) and 42.08
fF (XCM) of stray capacitance to GND, VPS, VPR and VCC in the whole
receiver, so XCM carries 2.005 times XSET's and 1.995 times XRST's, as the
balance rows on the capacitor array find (CCM within 0.1 % of m CSET and m
CRST).

## Faults

The two circuit faults of the specification are built into the netlists,
the layouts and the own extraction. The two layout faults are judged by
the own check of the tub and its rings (doc/reports/layout.md). CCM open is caught: cmti_static falls to 0 V/ns.
IUP at half width is not: cmti_static stays at 200 V/ns at every corner on
the extracted receiver, where the schematic failed it. The capacitance of the drawn
receiver slows SET2 against a ramp, so half of IUP still holds it through
the whole ladder. Review finding R7 had found that a receiver with margin
at the stretch row cannot fail cmti_static with IUP at half width, and the
extracted receiver has that margin. The fault stays open in
signoff/pending.

## Area

The top cell measures 163.69 um by 169.49 um, 27 744 um2 against the
stretch row's 20 000 um2. The tub holds empty area beside the POR, the
latch and the bias cell, and the ground ring around the tub and the array
together takes the width of the tub down to the array.
