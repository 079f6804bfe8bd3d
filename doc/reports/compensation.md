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

MPB (0.42 um by 0.5 um) sets the drain of MPD slightly above the level of
A1 during a ramp. The copies therefore supply a little more than ICM at
20 V/ns, and M1 turns off during a rising ramp instead of carrying a
residual. The NMOS side is balanced in the same direction. A wider MPB
(0.84 um) makes the copies lead by more, which shortens the catch-up at the
start of a ramp but holds A1 near VDDH during the ramp, so a falling edge
inside a rising ramp must first pull A1 back down and its charge is
absorbed there (review T3). With the SET1 buffer skewed to a high
threshold, the longer catch-up no longer asserts DET, and the narrow MPB is
kept for the edges inside a ramp.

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

Every figure in this section comes from `make netlists` followed by
`python3 -m tests.compensation_corners` at commit 91c2f9f, with MPB 0.42 um
wide. The loop runs both testbenches at the 19 corners of the limits file,
one ngspice process for each testbench and corner and two at a time. The
tt_rchigh and tt_rclow corners use the hh and ll sections of the model
library, which do not move the ideal capacitors of the testbenches. The
tables are the loop's output.

| corner | m1_rest_ua | m5_rest_ua | copy_p_rest_ua | copy_n_rest_ua | comp_iq_ua | iq_ua | residual_m1_20_ua | residual_m5_20_ua | residual_m1_push_20_ua | residual_m5_push_20_ua | residual_m1_50_ua | residual_m5_50_ua | residual_m1_push_50_ua | residual_m5_push_50_ua | copy_margin_p_20_mv | copy_margin_n_20_mv | copy_margin_p_50_mv | copy_margin_n_50_mv | xcm_20_v | xcm_push_20_v | xcm_50_v | xcm_push_50_v |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt | 11.9 | 9.944 | 5.366 | 7.318 | 43.44 | 123.6 | -8.66 | -9.941 | -11.9 | -7.071 | -11.65 | -9.944 | -11.9 | -9.916 | -11.65 | 235.9 | -916 | -32.42 | 0.2183 | 1.386 | -0.9036 | 1.959 |
| ss_1v60_m40c | 4.472 | 3.976 | 1.804 | 2.3 | 21.42 | 64.74 | -4.425 | -3.976 | -4.472 | -3.54 | -4.472 | -3.976 | -4.472 | -3.975 | 82.45 | 303.7 | -760.9 | 51.08 | 0.1398 | 1.4 | -0.9564 | 1.936 |
| ss_1v60_125c | 11.24 | 10.39 | 8.656 | 9.504 | 54.49 | 130.3 | -7.201 | -10.39 | -11.24 | -8.195 | -7.495 | -10.39 | -11.24 | -10.32 | -202.9 | 84.67 | -841.9 | -295.5 | 0.08954 | 1.506 | -0.8582 | 2.457 |
| ss_1v98_m40c | 6.527 | 5.906 | 2.252 | 2.873 | 28.98 | 88.11 | -3.342 | -5.905 | -6.527 | -4.281 | -6.525 | -5.906 | -6.527 | -5.902 | 255.4 | 345.1 | -351.2 | 95.24 | 0.3437 | 1.418 | -0.1261 | 1.973 |
| ss_1v98_125c | 13.58 | 12.6 | 10.12 | 11.1 | 62.48 | 153.4 | -8.115 | -12.6 | -13.58 | -8.135 | -10.57 | -12.6 | -13.58 | -12.51 | -173 | 123.4 | -1070 | -274.2 | 0.1708 | 1.512 | -0.8356 | 2.477 |
| ff_1v60_m40c | 11.93 | 9.053 | 2.286 | 5.16 | 30.14 | 106.8 | -9.839 | -9.047 | -11.93 | -6.853 | -11.9 | -9.053 | -11.93 | -9.035 | 79.88 | 311.6 | -682.1 | 103 | 0.1916 | 1.282 | -0.9344 | 1.743 |
| ff_1v60_125c | 19.91 | 15.66 | 11.85 | 16.09 | 71.81 | 185.1 | -15.49 | -15.64 | -19.91 | -11 | 3.328 | -15.66 | -19.91 | -15.41 | -512.4 | 88.89 | -733 | -200.7 | -0.16 | 1.418 | -0.9077 | 2.18 |
| ff_1v98_m40c | 17.47 | 13.18 | 3.44 | 7.727 | 38.34 | 144 | -14.72 | -13.17 | -17.47 | -9.7 | -17.45 | -13.18 | -17.47 | -13.15 | 93.44 | 327.1 | -741.8 | 119.6 | 0.2846 | 1.284 | -0.6722 | 1.749 |
| ff_1v98_125c | 24.91 | 19.59 | 15.24 | 20.56 | 87.71 | 228.2 | -20.1 | -19.53 | -24.91 | -13.4 | -2.764 | -19.59 | -24.91 | -19.27 | -491.2 | 104.6 | -922.7 | -182.5 | 0.06895 | 1.414 | -0.8981 | 2.154 |
| sf_1v60_m40c | 3.387 | 2.968 | 1.107 | 1.526 | 19.78 | 62.87 | -3.382 | -2.968 | -3.387 | -1.56 | -3.387 | -2.968 | -3.387 | -2.962 | 86.57 | 279.1 | -725.8 | 51.24 | 0.1191 | 1.377 | -0.9669 | 1.908 |
| sf_1v60_125c | 10.95 | 10.05 | 9.386 | 10.29 | 57.95 | 135.5 | -8.201 | -10.04 | -10.95 | -6.429 | -9.4 | -10.05 | -10.95 | -9.871 | -137.9 | 48.96 | -770.3 | -289.1 | 0.07891 | 1.441 | -0.8419 | 2.42 |
| sf_1v98_m40c | 3.923 | 3.498 | 1.128 | 1.552 | 24.37 | 73.8 | -1.741 | -3.498 | -3.923 | -1.322 | -3.922 | -3.498 | -3.923 | -3.488 | 303.2 | 293.4 | -263.9 | 66.59 | 0.3071 | 1.406 | -0.09659 | 1.959 |
| sf_1v98_125c | 12.82 | 11.78 | 10.77 | 11.81 | 65.07 | 155 | -8.437 | -11.78 | -12.82 | -7.07 | -11.57 | -11.78 | -12.82 | -11.61 | -99.92 | 63.84 | -979.7 | -286.3 | 0.1456 | 1.452 | -0.8108 | 2.476 |
| fs_1v60_m40c | 9.319 | 7.666 | 2.012 | 3.666 | 26.13 | 89.66 | -7.082 | -7.664 | -9.319 | -7.217 | -9.187 | -7.666 | -9.319 | -7.665 | 0.3198 | 323 | -824.7 | 85.2 | 0.2039 | 1.359 | -0.9892 | 1.828 |
| fs_1v60_125c | 16.35 | 13.61 | 9.196 | 11.93 | 59.58 | 157.8 | -9.579 | -13.61 | -16.35 | -11.36 | 22.84 | -13.61 | -16.35 | -13.55 | -792.3 | 109.8 | -920 | -246.1 | -0.4422 | 1.511 | -0.9214 | 2.352 |
| fs_1v98_m40c | 13.63 | 11.18 | 2.983 | 5.437 | 34.19 | 122.3 | -10.81 | -11.17 | -13.63 | -9.152 | -13.51 | -11.18 | -13.63 | -11.17 | 12.67 | 370.5 | -1050 | 135.2 | 0.3131 | 1.358 | -0.9569 | 1.826 |
| fs_1v98_125c | 20.05 | 16.78 | 11.23 | 14.5 | 70.47 | 190.3 | -12.89 | -16.76 | -20.05 | -11.66 | 17.24 | -16.78 | -20.05 | -16.66 | -755 | 154.4 | -1143 | -187.8 | -0.06553 | 1.507 | -0.9131 | 2.255 |
| tt_rchigh_1v60_125c | 14 | 12.16 | 9.704 | 11.55 | 60.56 | 148.6 | -10.15 | -12.15 | -14 | -9.112 | -4.079 | -12.16 | -14 | -12.05 | -356.8 | 83.39 | -850.2 | -266.7 | 0.03801 | 1.46 | -0.8843 | 2.367 |
| tt_rclow_1v98_m40c | 9.838 | 8.184 | 2.809 | 4.463 | 32.76 | 106.1 | -6.648 | -8.183 | -9.838 | -6.075 | -9.831 | -8.184 | -9.838 | -8.175 | 174.9 | 332.3 | -475.8 | 101.4 | 0.3147 | 1.345 | -0.2269 | 1.848 |

| corner | lag_charge_fc | lag_peak_m1_ua | lag_set1_peak_pct | lag_charge_m5_fc | lag_peak_m5_ua | lag_set2_min_pct | lag_det_peak_pct |
|---|--:|--:|--:|--:|--:|--:|--:|
| tt | 37.4 | 613.6 | 35.24 | 27.13 | 442.4 | 53.82 | 0.004951 |
| ss_1v60_m40c | 32.29 | 541.4 | 23.38 | 23.31 | 445 | 63.91 | 0.004934 |
| ss_1v60_125c | 54.24 | 659.8 | 51.2 | 33.23 | 441.5 | 44.82 | 0.02439 |
| ss_1v98_m40c | 40 | 707.7 | 30.9 | 26.92 | 483.7 | 60.71 | 0.003963 |
| ss_1v98_125c | 54.11 | 673.5 | 47.05 | 35.98 | 455.7 | 45.64 | 0.01142 |
| ff_1v60_m40c | 30.93 | 585.5 | 31.75 | 20.13 | 424.6 | 59.73 | 0.004443 |
| ff_1v60_125c | 44.3 | 569.3 | 52.73 | 26.42 | 406 | 46.09 | 0.05315 |
| ff_1v98_m40c | 28.41 | 573.7 | 29.35 | 20.08 | 412.3 | 60.85 | 0.003162 |
| ff_1v98_125c | 41.87 | 552.9 | 47.46 | 26.14 | 396.9 | 48.96 | 0.03355 |
| sf_1v60_m40c | 30.57 | 553.6 | 25.44 | 25.02 | 518 | 57.77 | 0.005199 |
| sf_1v60_125c | 55.43 | 677 | 56.72 | 30.43 | 449 | 44.88 | 0.01457 |
| sf_1v98_m40c | 47.06 | 811.7 | 41.62 | 26.68 | 539.5 | 59.68 | 0.004025 |
| sf_1v98_125c | 57.45 | 699.4 | 53.2 | 30.78 | 451.1 | 49.29 | 0.01063 |
| fs_1v60_m40c | 28.91 | 543.3 | 24.66 | 20.84 | 408.1 | 64.05 | 0.0047 |
| fs_1v60_125c | 43.38 | 554.1 | 44.94 | 29.86 | 419.3 | 47.73 | 0.06253 |
| fs_1v98_m40c | 25.37 | 527.9 | 22.05 | 23.73 | 429.8 | 60.19 | 0.003482 |
| fs_1v98_125c | 41.34 | 544.9 | 40.47 | 32.75 | 431.1 | 46.48 | 0.03263 |
| tt_rchigh_1v60_125c | 47.73 | 615.2 | 50.15 | 30.54 | 432.3 | 45.01 | 0.03686 |
| tt_rclow_1v98_m40c | 32.02 | 627.3 | 27.86 | 23.74 | 453 | 61.22 | 0.003478 |

In every DC case the mirror of the other polarity carries no current
(residual_m5_20_ua and residual_m1_push_20_ua equal minus the rest current
within 0.1 uA). At 20 V/ns M1 and M5 carry less than their rest current at
every corner, by at least 1.7 uA in M1 (sf_1v98_m40c) and 1.3 uA in M5
(sf_1v98_m40c). At 50 V/ns the largest residual is 22.8 uA in M1
(fs_1v60_125c), which is 0.46 % of the 5 mA ramp current. The PMOS copies
run in triode at 20 V/ns at 10 of the 19 corners (down to -792 mV at
fs_1v60_125c) and at every corner at 50 V/ns, while the NMOS copies keep at
least 49 mV at 20 V/ns.

At the fast hot corners the PMOS copies need more gate drive than VDDH to
VSSH allows, so XCM sits up to 0.44 V below VSSH at 20 V/ns (fs_1v60_125c),
and 0.81 V to 0.99 V below it at 15 of the 19 corners at 50 V/ns. At 50
V/ns with the currents pushed in, XCM rises up to 0.86 V above VDDH
(ss_1v60_125c). Below VSSH the source junction of MNI is
forward-biased to the isolated p-well, and above VDDH that of MPI to its
n-well. The testbench models these junctions as device diodes only.

At rest the PMOS copies carry 16 % (ff_1v60_m40c) to 46 % (sf_1v60_125c) of
the standing current that they share with M1, and the NMOS copies 31 %
(sf_1v98_m40c) to 51 % (ff_1v98_125c) of that shared with M5. The largest
current into the VDDH port of comp_input is 87.7 uA at ff_1v98_125c.

In the lag step the set path carries at most 57.5 fC above its rest current
in M1 (sf_1v98_125c) and 36.0 fC in M5 (ss_1v98_125c). SET1 rises to at
most 56.7 % of VDDH (sf_1v60_125c) and SET2 falls to no less than 44.8 %
(ss_1v60_125c), while DET stays below 0.07 % at every corner, because the
first gate of the SET1 buffer switches at 43 to 65 % of the supply and the
SET2 inverter at 38 to 51 % (a DC sweep of the two gates alone at the 19
corners, made with ngspice during the sizing and not kept in the project).
The same loop at
commit 93bc476, with MPB 0.84 um wide, IUP at 40 uA and the thresholds the
other way round, read at most 41.0 fC in M1, SET1 at 47.8 % and SET2 at
77.5 %.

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
