# Compensation stage

The compensation stage (cell comp_input) senses the ramp current of CCM at
its top plate XC and copies it into the mirror inputs of both receiver
paths, so that the path mirrors carry only the residual. It contains only
kit devices and sits between VDDH and VSSH. The copies have the nominal
ratio (1 + e)/m = 0.5 with e = 0, which matches ratios.copy of the sizing
file.

| Port | Kind | Description |
|---|---|---|
| XC | inout | top plate of CCM |
| NB | input | gate bias of the NMOS unit current sources |
| PB | input | gate bias of the PMOS unit current sources |
| VDDH | supply | floating supply |
| VSSH | ground | floating ground |
| ASET1, ARST1 | inout | A1 of the set and reset paths, where the PMOS copies source current |
| ASET2, ARST2 | inout | A2 of the set and reset paths, where the NMOS copies sink current |

## Operation

The input stage at XC is the class-AB common-gate pair of rx_path at twice
its width (MNI 40 um, MPI 80 um). Its replica (MRA, MRN, MRX, MRP, MRB)
runs at the unit currents of rx_path, but MRN, MRX and MRP are twice as
wide, so the standing current of the stage stays below that of one path and
the copies take only part of the standing current of M1 and M5. VBN and VBP
are decoupled by MCN and MCP with 16 and 13.7 times the gate area of the
followers.

A rising ramp draws m ICM out of XC through MNI. MNI takes it from the gate
node PC, which the diode device MPD (pfet_01v8, 140 um by 0.15 um) feeds
through the cascode MPK. The copies MPS and MPR (70 um by 0.15 um) share
the gate PC and source ICM into ASET1 and ARST1. The falling ramp is
handled in the same way by MPI, the cascode MNK, the diode device MND and
the copies MNS and MNR (nfet_01v8_lvt, 60 um and 30 um by 0.15 um) at the
gate node NC.

The cascodes hold the drains of MPD and MND near the rest levels of A1 and
A2, so that each copy and its diode device see the same drain voltage, also
where the copies run in triode. At the fast hot corners A1 rests only about
0.2 V below VDDH (ccls_rx receiver, section Common-mode compensation), so
the PMOS copies leave saturation at milliamp currents. With equal drain
voltages they still carry half of the diode current, and a copy in triode
acts as a low resistance at A1 that supplies the ramp current in place of
M1. The gate VKP of MPK comes from a stack of MPA, a replica of M1 at one
unit current, and MPB under the unit sink MNU. The gate VKN of MNK comes in
the same way from MNA, a replica of M5, and MNB under the unit source MPU.
MCKP and MCKN decouple VKP and VKN with 12 and 13.3 times the gate area of
the cascodes.

MPB is sized so that the drain of MPD sits above the level of A1 during a
ramp. The copies therefore supply slightly more than ICM, and M1 turns off
during a rising ramp instead of carrying a residual. This compensation
error shortens the catch-up of the copies at the start of a ramp, which
otherwise asserts DET at the hot corners (see Results). The NMOS side is
balanced in the same direction.

The PMOS diode device and copies are pfet_01v8 of 0.15 um rather than
pfet_01v8_lvt, whose models stop at 0.35 um, because the shorter device
needs less gate charge for the same current. The gate node PC carries 42
um2 of gate area for 2 ICM, which is 21 um2 for each ICM against 27.5 um2
for each ICM on A1 of the path (M1 and M2). NC carries 9 um2 for each ICM
against 9.6 um2 on A2 (M5 and M6).

## Testbenches

Both testbenches contain the two paths (xset and xrst), comp_input and a
stand-in bias of one ideal 5 uA source into a unit diode of each polarity.
The supply comes from the parameter vdd, and VSSH is the ground node. C is
100 fF, and the current into XCM is m C S with m from the sizing file. All
cases of a testbench run in one ngspice process.

The copy testbench (xschem/copy_tb.sch) holds the ramp currents as DC
sources. It solves the operating point at rest, then with C S sunk from
each top plate and m C S from XCM (rising ramp), and with the same currents
pushed in (falling ramp), for S = 20 V/ns and 50 V/ns.

| Figure | Definition |
|---|---|
| m1_rest_ua, m5_rest_ua | current of M1 and M5 of the set path at rest |
| copy_p_rest_ua, copy_n_rest_ua | current of MPS and MNS at rest |
| comp_iq_ua | current into the VDDH port of comp_input at rest |
| iq_ua | VDDH current of the whole testbench at rest |
| residual_m1_S_ua, residual_m5_S_ua | current of M1 and M5 of the set path beyond its rest current, currents sunk |
| residual_m1_push_S_ua, residual_m5_push_S_ua | the same with the currents pushed in |
| copy_margin_p_S_mv | least of abs(vds) - abs(vdsat) of MPS and MPR, currents sunk |
| copy_margin_n_S_mv | least of abs(vds) - abs(vdsat) of MNS and MNR, currents pushed in |
| xcm_S_v, xcm_push_S_v | voltage of XCM against VSSH |

Note that comp_iq_ua contains the standing current of both PMOS copies,
which flows into the paths in place of part of the current of M1.

The lag testbench (xschem/lag_tb.sch) loads each top plate with its
capacitance to VSSH (100 fF, and m times that at XCM) and steps the ramp
currents of 20 V/ns from zero in 50 ps, 100 ps after the start. One
transient sinks the currents and a second one, after a reset, pushes them
in. Each transient runs for 2.1 ns.

| Figure | Definition |
|---|---|
| lag_charge_fc | charge of M1 of the set path above its rest current from 0.1 ns to 2.1 ns, currents sunk |
| lag_peak_m1_ua | largest current of M1 above its rest current in that window |
| lag_set1_peak_pct | highest SET1 of the set path, in percent of VDDH |
| lag_charge_m5_fc, lag_peak_m5_ua | the same for M5, currents pushed in |
| lag_set2_min_pct | lowest SET2 of the set path, in percent of VDDH |
| lag_det_peak_pct | highest DET of the set path in either transient, in percent of VDDH |

Only the current above the rest current is integrated, because the copies
turn M1 off once they have caught up, and a signed integral would subtract
that time from the lag.

## Results

Every figure in this section comes from `make build/netlist/copy_tb.spice
build/netlist/lag_tb.spice` followed by `python3 -m
tests.compensation_corners` at commit 93bc476. The loop runs both
testbenches at the 19 corners of the limits file, one ngspice process for
each testbench and corner and two at a time. The tt_rchigh and tt_rclow
corners use the hh and ll sections of the model library, which do not move
the ideal capacitors of the testbenches.

| Corner | m1_rest_ua | m5_rest_ua | copy_p_rest_ua | copy_n_rest_ua | comp_iq_ua | iq_ua |
|---|--:|--:|--:|--:|--:|--:|
| tt | 11.9 | 9.9 | 5.4 | 7.3 | 43.6 | 123.8 |
| ss_1v60_m40c | 4.5 | 4.0 | 1.8 | 2.3 | 22.3 | 65.6 |
| ss_1v60_125c | 11.2 | 10.4 | 8.7 | 9.5 | 54.8 | 130.6 |
| ss_1v98_m40c | 6.5 | 5.9 | 2.3 | 2.9 | 29.2 | 88.3 |
| ss_1v98_125c | 13.6 | 12.6 | 10.1 | 11.1 | 62.6 | 153.5 |
| ff_1v60_m40c | 11.9 | 9.1 | 2.3 | 5.2 | 30.3 | 106.9 |
| ff_1v60_125c | 19.9 | 15.7 | 11.9 | 16.1 | 72.0 | 185.7 |
| ff_1v98_m40c | 17.4 | 13.2 | 3.5 | 7.7 | 38.5 | 144.1 |
| ff_1v98_125c | 24.8 | 19.6 | 15.3 | 20.6 | 87.9 | 229.5 |
| sf_1v60_m40c | 3.4 | 3.0 | 1.1 | 1.5 | 20.4 | 63.5 |
| sf_1v60_125c | 10.9 | 10.1 | 9.4 | 10.3 | 58.4 | 136.0 |
| sf_1v98_m40c | 3.9 | 3.5 | 1.1 | 1.6 | 24.9 | 74.4 |
| sf_1v98_125c | 12.8 | 11.8 | 10.8 | 11.8 | 65.2 | 155.3 |
| fs_1v60_m40c | 9.3 | 7.7 | 2.0 | 3.7 | 26.2 | 89.8 |
| fs_1v60_125c | 16.3 | 13.6 | 9.2 | 11.9 | 59.7 | 158.0 |
| fs_1v98_m40c | 13.6 | 11.2 | 3.0 | 5.4 | 34.3 | 122.4 |
| fs_1v98_125c | 20.0 | 16.8 | 11.3 | 14.5 | 70.6 | 190.5 |
| tt_rchigh_1v60_125c | 14.0 | 12.2 | 9.7 | 11.6 | 60.7 | 148.8 |
| tt_rclow_1v98_m40c | 9.8 | 8.2 | 2.8 | 4.5 | 32.9 | 106.2 |

| Corner | residual_m1_20_ua | residual_m5_push_20_ua | copy_margin_p_20_mv | copy_margin_n_20_mv | xcm_20_v | xcm_push_20_v |
|---|--:|--:|--:|--:|--:|--:|
| tt | -11.5 | -7.1 | -140 | 236 | 0.21 | 1.39 |
| ss_1v60_m40c | -4.4 | -3.5 | 61 | 304 | 0.14 | 1.40 |
| ss_1v60_125c | -10.8 | -8.2 | -496 | 85 | -0.08 | 1.51 |
| ss_1v98_m40c | -6.1 | -4.3 | 158 | 345 | 0.34 | 1.42 |
| ss_1v98_125c | -13.0 | -8.1 | -469 | 123 | 0.14 | 1.51 |
| ff_1v60_m40c | -11.5 | -6.9 | 5 | 312 | 0.18 | 1.28 |
| ff_1v60_125c | -17.2 | -11.0 | -758 | 89 | -0.66 | 1.42 |
| ff_1v98_m40c | -16.9 | -9.7 | 15 | 327 | 0.28 | 1.28 |
| ff_1v98_125c | -22.3 | -13.4 | -903 | 105 | -0.60 | 1.41 |
| sf_1v60_m40c | -3.4 | -1.6 | 75 | 279 | 0.12 | 1.38 |
| sf_1v60_125c | -10.5 | -6.4 | -325 | 49 | 0.02 | 1.44 |
| sf_1v98_m40c | -3.6 | -1.3 | 226 | 293 | 0.31 | 1.41 |
| sf_1v98_125c | -12.3 | -7.1 | -304 | 64 | 0.13 | 1.45 |
| fs_1v60_m40c | -8.9 | -7.2 | -98 | 323 | 0.18 | 1.36 |
| fs_1v60_125c | -10.5 | -11.4 | -951 | 110 | -0.71 | 1.51 |
| fs_1v98_m40c | -13.2 | -9.2 | -87 | 370 | 0.31 | 1.36 |
| fs_1v98_125c | -14.4 | -11.7 | -1154 | 154 | -0.69 | 1.51 |
| tt_rchigh_1v60_125c | -13.1 | -9.1 | -737 | 83 | -0.41 | 1.46 |
| tt_rclow_1v98_m40c | -9.4 | -6.1 | 86 | 332 | 0.31 | 1.34 |

| Corner | residual_m1_50_ua | residual_m5_push_50_ua | copy_margin_p_50_mv | copy_margin_n_50_mv | xcm_50_v | xcm_push_50_v |
|---|--:|--:|--:|--:|--:|--:|
| tt | -11.7 | -9.9 | -968 | -32 | -0.96 | 1.96 |
| ss_1v60_m40c | -4.5 | -4.0 | -774 | 51 | -0.97 | 1.94 |
| ss_1v60_125c | -7.7 | -10.3 | -890 | -296 | -0.90 | 2.46 |
| ss_1v98_m40c | -6.5 | -5.9 | -627 | 95 | -0.43 | 1.97 |
| ss_1v98_125c | -10.6 | -12.5 | -1132 | -274 | -0.89 | 2.48 |
| ff_1v60_m40c | -11.9 | -9.0 | -728 | 103 | -1.00 | 1.74 |
| ff_1v60_125c | 3.1 | -15.4 | -754 | -201 | -0.93 | 2.18 |
| ff_1v98_m40c | -17.4 | -13.2 | -945 | 120 | -0.97 | 1.75 |
| ff_1v98_125c | -2.6 | -19.3 | -948 | -182 | -0.93 | 2.15 |
| sf_1v60_m40c | -3.4 | -3.0 | -732 | 51 | -0.97 | 1.91 |
| sf_1v60_125c | -9.5 | -9.9 | -812 | -289 | -0.88 | 2.42 |
| sf_1v98_m40c | -3.9 | -3.5 | -430 | 67 | -0.24 | 1.96 |
| sf_1v98_125c | -11.6 | -11.6 | -1041 | -286 | -0.87 | 2.48 |
| fs_1v60_m40c | -9.2 | -7.7 | -864 | 85 | -1.04 | 1.83 |
| fs_1v60_125c | 22.4 | -13.6 | -945 | -246 | -0.95 | 2.35 |
| fs_1v98_m40c | -13.5 | -11.2 | -1105 | 135 | -1.02 | 1.83 |
| fs_1v98_125c | 17.4 | -16.7 | -1173 | -188 | -0.94 | 2.25 |
| tt_rchigh_1v60_125c | -4.4 | -12.1 | -884 | -267 | -0.92 | 2.37 |
| tt_rclow_1v98_m40c | -9.8 | -8.2 | -913 | 101 | -0.82 | 1.85 |

| Corner | lag_charge_fc | lag_peak_m1_ua | lag_set1_peak_pct | lag_charge_m5_fc | lag_peak_m5_ua | lag_set2_min_pct | lag_det_peak_pct |
|---|--:|--:|--:|--:|--:|--:|--:|
| tt | 28.1 | 524.2 | 30.9 | 27.6 | 446.7 | 80.6 | 0.00 |
| ss_1v60_m40c | 31.4 | 535.4 | 26.3 | 23.7 | 447.0 | 85.1 | 0.00 |
| ss_1v60_125c | 37.5 | 545.1 | 40.3 | 33.8 | 444.3 | 78.3 | 0.01 |
| ss_1v98_m40c | 29.2 | 602.8 | 26.3 | 27.4 | 487.8 | 82.5 | 0.00 |
| ss_1v98_125c | 36.2 | 546.8 | 36.7 | 36.7 | 460.5 | 77.5 | 0.01 |
| ff_1v60_m40c | 26.4 | 537.3 | 31.9 | 20.5 | 429.1 | 83.1 | 0.01 |
| ff_1v60_125c | 35.1 | 500.1 | 47.7 | 26.9 | 410.5 | 80.1 | 0.03 |
| ff_1v98_m40c | 24.2 | 523.5 | 29.9 | 20.5 | 418.6 | 82.6 | 0.00 |
| ff_1v98_125c | 33.0 | 484.3 | 42.5 | 26.7 | 402.9 | 80.4 | 0.04 |
| sf_1v60_m40c | 30.2 | 550.6 | 29.4 | 25.5 | 521.5 | 81.7 | 0.01 |
| sf_1v60_125c | 41.0 | 584.4 | 47.8 | 31.0 | 452.6 | 78.7 | 0.01 |
| sf_1v98_m40c | 36.6 | 714.6 | 37.8 | 27.2 | 544.6 | 81.9 | 0.00 |
| sf_1v98_125c | 40.3 | 590.0 | 43.0 | 31.4 | 456.6 | 79.9 | 0.02 |
| fs_1v60_m40c | 24.9 | 501.3 | 24.8 | 21.2 | 410.7 | 85.6 | 0.00 |
| fs_1v60_125c | 33.4 | 474.7 | 39.3 | 30.4 | 422.2 | 80.8 | 0.02 |
| fs_1v98_m40c | 22.1 | 486.9 | 22.6 | 24.2 | 434.4 | 82.4 | 0.00 |
| fs_1v98_125c | 31.7 | 465.6 | 35.8 | 33.4 | 436.5 | 79.0 | 0.03 |
| tt_rchigh_1v60_125c | 35.3 | 521.5 | 42.4 | 31.1 | 436.2 | 78.9 | 0.01 |
| tt_rclow_1v98_m40c | 25.6 | 553.8 | 26.1 | 24.2 | 457.9 | 82.8 | 0.00 |

In every DC case the mirror of the other polarity carries no current
(residual_m5_S_ua and residual_m1_push_S_ua equal minus the rest current
within 0.1 uA), so these figures are left out of the tables. At 20 V/ns M1
and M5 carry less than their rest current at every corner, by at least 3.4
uA in M1 (sf_1v60_m40c) and 1.3 uA in M5 (sf_1v98_m40c). At 50 V/ns the
largest residual is 22.4 uA in M1 (fs_1v60_125c), which is 0.45 % of the 5
mA ramp current. The PMOS copies run in triode at 20 V/ns at 12 of the 19
corners (down to -1154 mV at fs_1v98_125c) and at every corner at 50 V/ns,
while the NMOS copies keep at least 49 mV at 20 V/ns.

At the fast hot corners the PMOS copies need more gate drive than VDDH to
VSSH allows, so XCM sits up to 0.71 V below VSSH at 20 V/ns (fs_1v60_125c),
and 0.82 V to 1.04 V below it at 17 of the 19 corners at 50 V/ns. At 50
V/ns with the currents pushed in, XCM rises up to 0.86 V above VDDH
(ss_1v60_125c). Below VSSH the source junction of MNI is forward-biased to
the isolated p-well, and above VDDH that of MPI to its n-well. The
testbench models these junctions as device diodes only.

At rest the PMOS copies carry 16 % (ff_1v60_m40c) to 46 % (sf_1v60_125c) of
the standing current that they share with M1, and the NMOS copies 31 %
(sf_1v98_m40c) to 51 % (ff_1v98_125c) of that shared with M5. The NMOS
copies carry slightly more than M5 keeps at ff_1v60_125c, ff_1v98_125c,
sf_1v60_125c and sf_1v98_125c (at most 0.95 uA more). The largest current
into the VDDH port of comp_input is 87.9 uA at ff_1v98_125c, of which 30.7
uA is the standing current of the two PMOS copies, and the whole testbench
draws 229.5 uA there with two paths and 10 uA of stand-in bias.

In the lag step the set path carries at most 41.0 fC above its rest current
in M1 (sf_1v60_125c) and 36.7 fC in M5 (ss_1v98_125c). SET1 rises to at
most 47.8 % of VDDH (sf_1v60_125c), SET2 falls to no less than 77.5 %, and
DET stays below 0.05 % at every corner. The margin of SET1 is thin at the
hot corners. The same command at commit 11bdc1f, where MPB was 0.42 um wide
and the copies led by less, read 41.9 fC to 57.4 fC in M1 and DET above 100
% at ss_1v98_125c, ff_1v60_125c, ff_1v98_125c, sf_1v60_125c and
sf_1v98_125c.

The measurement lines have their own tests in tests/test_compensation.py,
which run both testbenches at tt with planted faults.

## Not run

No mismatch samples, no layout and no extraction were run, and the bias is
the ideal stand-in rather than the bias cell. Slews other than 20 and 50
V/ns (10 and 30 V/ns among them) were not run in the copy testbench, and
the lag testbench steps only 20 V/ns. Neither testbench ramps VSW through
the capacitor array, applies the transmitter bursts during or after a ramp,
or follows the copies after the end of a ramp, so the recovery of a path
after a ramp, the tail of the copies and the sensitivity to edges while the
PMOS copies run in triode were not simulated. No run varies e, and no run
injects into the p-well through the junctions that XCM forward-biases.
