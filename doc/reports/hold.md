# Hold bench

The hold bench (xschem/hold_tb.sch, measured by ortolan/hold.py) presets the
latch of ccls_rx high with a set burst and low with a reset burst, and then
ramps VSW over 9 V up and down on the ladder 10, 20, 30, 50, 75, 100 and
150 V/ns. A state's run stops at the first ramp after which the latch
leaves its state within 5 ns. Each case prints the highest step it passed,
and cmti_static_vns is the least of the four cases. iq_ua is the larger
VDDH current of the two states at rest, and x_excursion_v is the largest
excursion of XSET, XRST or XCM beyond VDDH or below VSSH during the judged
ramps (negative when the top plates stayed inside the rails).

The bench also prints the decision nodes of both paths in percent of the
supply: the highest SET1 or RST1 (set1_ramp_peak_pct) and the lowest SET2
or RST2 (set2_ramp_low_pct) from the start of each judged ramp to 5 ns after
its end, and the same during the preset burst and the 5 ns after it
(set1_burst_peak_pct, set2_burst_low_pct). The judged ramps include the
ramp that flipped the latch, so the ramp figures belong to the fastest ramp
that a state saw.

VSSH is a behavioural source whose pwl function of time gives ngspice no
breakpoint. With a voltage source and its breakpoints, the transient
stalled at the end of a fast falling ramp under the sign-off's init file
(section Run time). The measurement checks VSSH against the schedule at
every time point of the run.

The figures of the sections Corners to Specification faults come from one
sign-off run of commit 91c2f9f (`signoff run signoff/ccls_rx.toml`), made
on the schematic before ccls_rx was drawn and with the ladder then reaching
200 V/ns. The section On the extracted receiver gives the figures of the
present receiver. The tables were written by
`python3 -m ortolan.report hold build/signoff/ccls_rx/spec/hold` and
`python3 -m ortolan.report decisions build/signoff/ccls_rx/spec/hold` from
that run, keeping the corner rows.

## Corners

| Run | cmti_high_rise_vns | cmti_high_fall_vns | cmti_low_rise_vns | cmti_low_fall_vns | cmti_static_vns | iq_ua | x_excursion_v |
|---|---|---|---|---|---|---|---|
| ff_1v60_125c | 75 | 75 | 75 | 75 | 75 | 178.574 | 1.07008 |
| ff_1v60_m40c | 100 | 100 | 100 | 100 | 100 | 79.5593 | 1.43306 |
| ff_1v98_125c | 100 | 100 | 75 | 75 | 75 | 219.266 | 1.11291 |
| ff_1v98_m40c | 100 | 100 | 100 | 100 | 100 | 106.216 | 1.26414 |
| fs_1v60_125c | 200 | 200 | 200 | 200 | 200 | 195.039 | 1.58091 |
| fs_1v60_m40c | 150 | 150 | 150 | 150 | 150 | 87.9796 | 1.47254 |
| fs_1v98_125c | 150 | 100 | 100 | 75 | 75 | 248.032 | 1.23078 |
| fs_1v98_m40c | 150 | 100 | 150 | 100 | 100 | 125.973 | 1.32611 |
| sf_1v60_125c | 75 | 75 | 75 | 75 | 75 | 133.755 | 1.04308 |
| sf_1v60_m40c | 150 | 150 | 150 | 150 | 150 | 44.109 | 1.59222 |
| sf_1v98_125c | 75 | 75 | 75 | 75 | 75 | 158.192 | 0.92356 |
| sf_1v98_m40c | 100 | 100 | 100 | 100 | 100 | 53.4927 | 1.27166 |
| ss_1v60_125c | 200 | 200 | 200 | 200 | 200 | 155.673 | 1.6828 |
| ss_1v60_m40c | 150 | 150 | 150 | 150 | 150 | 60.5944 | 1.48057 |
| ss_1v98_125c | 200 | 200 | 150 | 100 | 100 | 195.316 | 1.46697 |
| ss_1v98_m40c | 150 | 150 | 100 | 100 | 100 | 84.8629 | 1.38887 |
| tt | 100 | 100 | 100 | 100 | 100 | 127.064 | 1.31278 |
| tt_rchigh_1v60_125c | 75 | 75 | 75 | 75 | 75 | 142.203 | 1.17866 |
| tt_rclow_1v98_m40c | 150 | 150 | 150 | 150 | 150 | 115.951 | 1.29576 |

| Run | set1_ramp_peak_pct | set1_burst_peak_pct | set2_ramp_low_pct | set2_burst_low_pct |
|---|---|---|---|---|
| ff_1v60_125c | 91.4064 | 88.5821 | 40.9096 | 1.32569 |
| ff_1v60_m40c | 96.1342 | 98.6232 | 33.5172 | 0.118662 |
| ff_1v98_125c | 91.9711 | 94.5413 | 35.6942 | 0.504369 |
| ff_1v98_m40c | 76.634 | 100.047 | 39.1491 | -0.156438 |
| fs_1v60_125c | 98.1904 | 77.3183 | 28.0474 | 2.22993 |
| fs_1v60_m40c | 108.071 | 95.1619 | 25.9037 | 0.438059 |
| fs_1v98_125c | 89.0086 | 90.0432 | 17.2622 | 0.95003 |
| fs_1v98_m40c | 67.9087 | 98.1538 | 22.0869 | -0.0156837 |
| sf_1v60_125c | 91.4505 | 88.478 | 41.4299 | 1.36534 |
| sf_1v60_m40c | 102.701 | 98.1006 | 26.5761 | 0.0436094 |
| sf_1v98_125c | 81.2601 | 94.9144 | 46.4509 | 0.530074 |
| sf_1v98_m40c | 68.909 | 99.9324 | 37.1773 | -0.124282 |
| ss_1v60_125c | 100.021 | 76.6956 | 26.8992 | 2.1507 |
| ss_1v60_m40c | 108.228 | 94.7253 | 28.1581 | 0.293547 |
| ss_1v98_125c | 88.8241 | 90.5203 | 17.28 | 0.988568 |
| ss_1v98_m40c | 98.2752 | 98.4325 | 32.0339 | 0.0621903 |
| tt | 92.2093 | 95.8023 | 34.9212 | 0.410358 |
| tt_rchigh_1v60_125c | 97.0377 | 93.3485 | 37.3012 | 0.920432 |
| tt_rclow_1v98_m40c | 85.8085 | 96.426 | 32.2581 | 0.220616 |

The least static CMTI is 75 V/ns, at ff_1v60_125c, ff_1v98_125c,
fs_1v98_125c, sf_1v60_125c, sf_1v98_125c and tt_rchigh_1v60_125c, and a
100 V/ns ramp flips the latch there, rising in all but one state of one
corner. Over all corners and samples, rising ramps flipped the latch in 184
runs of a state and falling ramps in 9, all of them at 100 or 150 V/ns. The
-40 C corners hold 100
to 150 V/ns, and ss_1v60_125c and fs_1v60_125c never flip on the ladder.
Both cmti_static (at least 20 V/ns) and cmti_static_stretch (at least 50
V/ns) are met on the schematic. The largest quiescent current is 248 uA at
fs_1v98_125c.

The preset bursts drive SET1 to at least 76.7 % of the supply
(ss_1v60_125c) and SET2 to at most 2.2 %. The ramp figures reach SET1 above
the supply and SET2 down to 17 %, but these belong to the 100 to 200 V/ns
ramps that end each run.

## Mismatch

The sign-off draws its 40 samples at tt for cmti_static_mc, and the own row
cmti_static_mc_hot draws 40 samples with the same seeds at sf_1v98_125c, the
corner where the first schematic was weakest.

| Samples | 50 V/ns | 75 V/ns | 100 V/ns | Least |
|---|--:|--:|--:|--:|
| tt | 0 | 3 | 37 | 75 V/ns |
| sf_1v98_125c | 2 | 35 | 3 | 50 V/ns |

The two samples at 50 V/ns (25 and 38 at sf_1v98_125c) fail in the low
state at a rising 75 V/ns ramp. In a sign-off run made during the sizing,
with minimum devices (0.84 um and 0.42 um wide) in the second inverter of
the SET1 buffer, sample 25 flipped at the first step of 10 V/ns, because the
faster buffer passed the ramp glitch. The second inverter keeps 2 um and
1 um devices for that reason. iq over all 80
samples lies between 94.7 uA and 186.1 uA.

## Specification faults

Both faults of the specification are [[fault]] entries of the sign-off,
which plants each in a copy of the project, rebuilds the netlists and runs
the cmti_static row alone at the 19 corners. In the same sign-off run both
faults failed the row.

| Fault | cmti_static_vns |
|---|---|
| none | 75 to 200 V/ns |
| IUP at half width (10 uA) | 0 at every 125 C corner, 20 at tt, 30 to 50 at -40 C |
| CCM path open | 0 at every corner |

IUP is 20 uA, the least current at which no corner and no sample fails a
falling ramp below 75 V/ns. At 15 uA the falling cases fell to 30 V/ns at
fs_1v98_125c, and at 10 uA to 0 at every 125 C corner. IDWN is 40 uA: at
30 uA the rising ramp flipped the latch at its first step at the sf corners
at 125 C, at 35 uA the least corner held 50 V/ns, and at 45 uA the
SET1 side of a path no longer turned a single edge of a burst at rest into a
pulse at ss_1v60_125c, fs_1v60_125c, fs_1v98_125c and ss_1v98_125c (transfer
bench, vddl 1.6 V). These figures come from runs of the hold and transfer
decks made during the sizing with ngspice and the sign-off's init file, on
trials that differed from the final sizes in the second inverter of the
SET1 buffer or in the OR gate, and with IDWN at 35 uA in the IUP trials.
Neither source draws current at rest, because SET1
rests low and SET2 high, so iq does not depend on them.

## Power-up

The power-up testbench (xschem/powerup_tb.sch) raises VDDH from VSSH in
100 ns and in 10 us with no burst, with VSW at 0 V and at 9 V, and prints
the peak of OUT in percent of the final supply. At tt, 1.8 V (ngspice on
build/netlist/powerup_tb.spice of commit 0e1ad8a with the tt models), OUT
peaks at 25.4 % in the 100 ns rises and at 16.3 % in the 10 us rises, for
both levels of VSW. OUT stays below half the supply, so the latch starts
reset, but the peak was not traced to its cause, and the run was not made
at the other corners or over samples.

## Run time

One hold run at tt on one core spends about 1 s loading the models and
solving the operating point and 10 to 20 s on the two transients, which stop
once the latch leaves its state (doc/reports/timing.md). The largest time
step is 20 ps.

With VSSH as a voltage source, the transient of the high state stalled at
the end of the falling 100 V/ns ramp (90.08 ns) at sf_1v98_125c and
fs_1v98_125c under the sign-off's init file (`set ngbehavior=hsa`). Stepping
the run showed the time fixed at that breakpoint while every node had
settled. The same decks passed that point without the init file, but one of
them then stopped with a time step too small at the end of the 200 V/ns
ramp. Simulator options did not cure it: xmu=0.4, maxord=1, rshunt=1e12 and
their pairs each cleared some of the four decks tried and hung others. A
pwl function of time in a behavioural source gives the simulator no
breakpoint, and all four decks then finished in 14 to 21 s. Without
breakpoints a corner of a ramp can fall inside a time step. At 20 ps the
behavioural source gave the same figures as the voltage source at tt,
sf_1v60_125c, sf_1v98_m40c, ff_1v60_m40c and tt_rchigh_1v60_125c, and 150
against 100 V/ns at ss_1v60_m40c; at 5 ps it gave the voltage source's
figures at all six corners but took three to four times as long. The
difference lies above the stretch row, so the bench keeps 20 ps.

## On the extracted receiver

The rows of the whole receiver run on the project's own extraction,
build/pex/ccls_rx.spice, which keeps the resistance of the VDDH and VSSH
rails and wells with the tub's capacitance to the substrate spread over
the VDDH network (doc/reports/extracted.md). The figures of this section
come from the sign-off run of the working tree on top of commit 8c5e57b
(`signoff run signoff/ccls_rx.toml`, 40 min 53 s of wall time on eight
cores), written by `python3 -m ortolan.report hold` and `python3 -m
ortolan.report decisions` on build/signoff/ccls_rx/spec/hold, keeping the
corner rows.

| Run | cmti_high_rise_vns | cmti_high_fall_vns | cmti_low_rise_vns | cmti_low_fall_vns | cmti_static_vns | iq_ua | x_excursion_v |
|---|---|---|---|---|---|---|---|
| ff_1v60_125c | 50 | 50 | 100 | 100 | 50 | 170.491 | 2.37917 |
| ff_1v60_m40c | 30 | 30 | 150 | 100 | 30 | 77.8573 | 2.37703 |
| ff_1v98_125c | 50 | 50 | 150 | 150 | 50 | 207.306 | 2.21846 |
| ff_1v98_m40c | 50 | 50 | 150 | 100 | 50 | 101.992 | 2.08488 |
| fs_1v60_125c | 75 | 75 | 100 | 100 | 75 | 171.315 | 2.22539 |
| fs_1v60_m40c | 50 | 50 | 100 | 100 | 50 | 75.6142 | 2.50332 |
| fs_1v98_125c | 75 | 75 | 150 | 150 | 75 | 215.524 | 2.24556 |
| fs_1v98_m40c | 50 | 50 | 150 | 100 | 50 | 106.375 | 2.13426 |
| sf_1v60_125c | 50 | 50 | 75 | 75 | 50 | 130.496 | 1.86552 |
| sf_1v60_m40c | 50 | 50 | 150 | 150 | 50 | 45.2172 | 2.6979 |
| sf_1v98_125c | 50 | 50 | 150 | 150 | 50 | 152.748 | 2.36006 |
| sf_1v98_m40c | 50 | 50 | 150 | 150 | 50 | 54.4458 | 2.30191 |
| ss_1v60_125c | 75 | 75 | 150 | 150 | 75 | 139.055 | 2.69144 |
| ss_1v60_m40c | 50 | 50 | 150 | 150 | 50 | 53.881 | 2.48601 |
| ss_1v98_125c | 75 | 75 | 150 | 150 | 75 | 172.124 | 2.23763 |
| ss_1v98_m40c | 50 | 50 | 150 | 150 | 50 | 73.7246 | 2.29089 |
| tt | 50 | 50 | 150 | 150 | 50 | 116.592 | 2.37047 |
| tt_rchigh_1v60_125c | 30 | 30 | 100 | 100 | 30 | 131.03 | 2.58772 |
| tt_rclow_1v98_m40c | 50 | 50 | 150 | 150 | 50 | 106.019 | 2.02614 |

| Run | set1_ramp_peak_pct | set1_burst_peak_pct | set2_ramp_low_pct | set2_burst_low_pct |
|---|---|---|---|---|
| ff_1v60_125c | 115.933 | 83.8884 | 33.2869 | 1.77897 |
| ff_1v60_m40c | 128.43 | 97.3128 | 4.22725 | 0.867339 |
| ff_1v98_125c | 108.705 | 93.4937 | 37.7255 | 1.35247 |
| ff_1v98_m40c | 119.824 | 98.9168 | 18.2775 | 0.499612 |
| fs_1v60_125c | 113.575 | 79.0494 | 37.1471 | 4.93055 |
| fs_1v60_m40c | 127.13 | 96.6345 | 17.9161 | 1.11456 |
| fs_1v98_125c | 105.944 | 91.6437 | 36.5675 | 0.265906 |
| fs_1v98_m40c | 118.431 | 98.5989 | 19.1845 | 0.231759 |
| sf_1v60_125c | 110.828 | 76.7368 | 45.3993 | 0.365424 |
| sf_1v60_m40c | 127.334 | 95.6135 | 25.1106 | 0.840847 |
| sf_1v98_125c | 107.097 | 93.1126 | 43.2762 | 0.6017 |
| sf_1v98_m40c | 114.504 | 98.3408 | 38.9621 | -2.62868 |
| ss_1v60_125c | 115.603 | 71.1696 | 34.3486 | 5.17371 |
| ss_1v60_m40c | 128.496 | 95.6925 | 22.1017 | 1.05027 |
| ss_1v98_125c | 105.73 | 90.437 | 43.2134 | -0.681838 |
| ss_1v98_m40c | 119.284 | 98.3868 | 34.8452 | -0.575027 |
| tt | 120.081 | 95.6956 | 27.452 | 1.366 |
| tt_rchigh_1v60_125c | 119.031 | 93.368 | 30.007 | 2.27403 |
| tt_rclow_1v98_m40c | 116.358 | 95.8752 | 30.5367 | 0.954706 |

The least static CMTI is 30 V/ns, at ff_1v60_m40c and tt_rchigh_1v60_125c,
against the 20 V/ns of cmti_static, and the own row cmti_high_rise_hot
(rising ramps with the latch high at ff_1v60_125c and tt_rchigh_1v60_125c)
reads 50 and 30 V/ns. The stretch row's 50 V/ns is missed at those two
corners. The high state is the weak one: in all 99 runs of the sign-off
(19 corners and 80 samples) a rising ramp flipped it, at 50 V/ns at the two
corners above, at 100 V/ns at fs_1v60_125c, fs_1v98_125c, ss_1v60_125c,
ss_1v98_125c and three samples at sf_1v98_125c, and at 75 V/ns in the other
90 runs. The low state flipped in 9 runs, at a rising 100 or 150 V/ns ramp
or a falling 150 V/ns ramp, and held the whole ladder in the other 90. The
largest quiescent current is 215.5 uA at fs_1v98_125c.

The preset bursts drive SET1 to at least 71.2 % of the supply
(ss_1v60_125c) and SET2 to at most 5.2 %. The top plates swing up to 2.7 V
beyond the rails (x_excursion_v, sf_1v60_m40c) during the judged ramps,
which reach 150 V/ns in the low state, against 1.0 to 1.7 V on the
schematic.

The ladder ends at 150 V/ns. At 200 V/ns the tub's charging current, half
an ampere, drops the pfet bodies by volts below their sources, and
ngspice's time steps collapsed at the start of that ramp in 5 of 118 runs
of an earlier sign-off run (review finding K6).

### Mismatch

| Samples | 50 V/ns | 75 V/ns | Least | iq (uA) |
|---|--:|--:|--:|---|
| tt, cmti_static_mc | 40 | 0 | 50 V/ns | 93.8 to 142.4 |
| sf_1v98_125c, cmti_static_mc_hot | 37 | 3 | 50 V/ns | 127.2 to 183.5 |
| fs_1v60_125c, outside CI | 16 | 20 | 50 V/ns | 149.5 to 192.3 |

The samples at tt and sf_1v98_125c come from the sign-off run above.
The 40 samples at fs_1v60_125c come from `signoff sim signoff/ccls_rx.toml
hold --corner fs_1v60_125c --samples 40` of the same tree (5 min 23 s of
wall time on eight cores), with the sign-off's seeds. Of them, one sample
reached 100 V/ns and three held the whole ladder in both states; in the
other 37 a rising ramp flipped the high state, at 75 to 150 V/ns. The
least sample at each of the three corners holds 50 V/ns, against the
20 V/ns of cmti_static_mc. At tt one sample's low state flipped at a rising
150 V/ns ramp.

## Not run

The power-up testbench was not rerun with the current sizes, nor on the
extracted receiver. On the extracted receiver, mismatch ran at tt,
sf_1v98_125c and fs_1v60_125c only.
