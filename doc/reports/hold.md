# Hold bench on the schematic

The hold bench (xschem/hold_tb.sch, measured by ortolan/hold.py) presets the
latch of ccls_rx high with a set burst and low with a reset burst, and then
ramps VSW over 9 V up and down on the ladder 10, 20, 30, 50, 75, 100, 150
and 200 V/ns. A state's run stops at the first ramp after which the latch
leaves its state within 5 ns. Each case prints the highest step it passed,
and cmti_static_vns is the least of the four cases. iq_ua is the larger
VDDH current of the two states at rest, and x_excursion_v is the largest
excursion of XSET, XRST or XCM beyond VDDH or below VSSH during the judged
ramps (negative when the top plates stayed inside the rails).

Every figure below comes from one sign-off run of commit 0e1ad8a
(`signoff run signoff/ccls_rx.toml`, rows on the schematic because ccls_rx
has no layout yet). The tables were written by
`python3 -m ortolan.report hold build/signoff/ccls_rx/spec/hold` from that
run.

## Corners

| Run | cmti_high_rise_vns | cmti_high_fall_vns | cmti_low_rise_vns | cmti_low_fall_vns | cmti_static_vns | iq_ua | x_excursion_v |
|---|---|---|---|---|---|---|---|
| ff_1v60_125c | 30 | 30 | 30 | 30 | 30 | 179.155 | 0.896429 |
| ff_1v60_m40c | 50 | 50 | 50 | 50 | 50 | 79.5628 | 1.1232 |
| ff_1v98_125c | 30 | 30 | 30 | 30 | 30 | 220.426 | 0.798674 |
| ff_1v98_m40c | 50 | 50 | 50 | 50 | 50 | 106.21 | 0.946072 |
| fs_1v60_125c | 50 | 50 | 50 | 50 | 50 | 195.245 | 1.03719 |
| fs_1v60_m40c | 75 | 75 | 75 | 75 | 75 | 87.9819 | 1.26963 |
| fs_1v98_125c | 50 | 50 | 50 | 50 | 50 | 248.227 | 0.964866 |
| fs_1v98_m40c | 75 | 75 | 75 | 75 | 75 | 125.935 | 1.16876 |
| sf_1v60_125c | 30 | 30 | 30 | 30 | 30 | 134.231 | 0.823946 |
| sf_1v60_m40c | 75 | 75 | 75 | 75 | 75 | 44.6201 | 1.23848 |
| sf_1v98_125c | 10 | 10 | 10 | 10 | 10 | 158.293 | -0.121257 |
| sf_1v98_m40c | 75 | 75 | 75 | 75 | 75 | 53.6397 | 1.07373 |
| ss_1v60_125c | 50 | 50 | 50 | 50 | 50 | 156.271 | 1.0048 |
| ss_1v60_m40c | 75 | 75 | 75 | 75 | 75 | 61.3609 | 1.23422 |
| ss_1v98_125c | 50 | 50 | 50 | 50 | 50 | 195.416 | 0.922462 |
| ss_1v98_m40c | 75 | 75 | 75 | 75 | 75 | 84.9837 | 1.07742 |
| tt | 50 | 50 | 50 | 50 | 50 | 127.083 | 1.03178 |
| tt_rchigh_1v60_125c | 30 | 30 | 30 | 30 | 30 | 142.379 | 0.959365 |
| tt_rclow_1v98_m40c | 100 | 100 | 100 | 100 | 100 | 115.981 | 1.17357 |

When a rising ramp flips the latch, the falling case of the same state can
no longer be tested, so its figure is the last step it passed before the
rising ramp failed. In this run the rising ramp flipped the latch first in
all 118 flips that the runs noted, in every corner and sample, and no
falling ramp flipped it.

The worst figure is 10 V/ns at sf_1v98_125c, where a rising 20 V/ns ramp
flips the high state 0.10 ns and the low state 0.21 ns after the ramp ends.
This is the only corner below the 20 V/ns row. The other 125 C corners
hold 30 to 50 V/ns and the -40 C corners 50 to 100 V/ns. At tt the latch
holds 50 V/ns, and a rising 75 V/ns ramp flips it 0.47 ns (high state) and
0.57 ns (low state) after the ramp ends. The plan expected the rising ramp
at the sf corners to be the weak case, and the run agrees: the weakest
corner is sf at 125 C and 1.98 V, and every flip came from a rising ramp.

The largest quiescent current is 248 uA at fs_1v98_125c, below the 300 uA
limit. The top plates go up to 1.27 V beyond a rail (fs_1v60_m40c), which
forward-biases the source junction of a follower (review S1).

## Mismatch at tt

Forty samples with the sign-off's fixed seeds: 25 samples hold 50 V/ns and
15 hold 75 V/ns, so the least is 50 V/ns and cmti_static_mc is met on the
schematic. iq ranges from 94.7 uA to 152.0 uA.

| Run | cmti_high_rise_vns | cmti_high_fall_vns | cmti_low_rise_vns | cmti_low_fall_vns | cmti_static_vns | iq_ua | x_excursion_v |
|---|---|---|---|---|---|---|---|
| tt_sample_1 | 75 | 75 | 75 | 75 | 75 | 133.351 | 1.17564 |
| tt_sample_2 | 75 | 75 | 50 | 50 | 50 | 141.294 | 1.17144 |
| tt_sample_3 | 75 | 75 | 75 | 75 | 75 | 141.416 | 1.17542 |
| tt_sample_4 | 75 | 75 | 75 | 75 | 75 | 138.778 | 1.1598 |
| tt_sample_5 | 50 | 50 | 50 | 50 | 50 | 115.193 | 1.05946 |
| tt_sample_6 | 75 | 75 | 50 | 50 | 50 | 122.467 | 1.18716 |
| tt_sample_7 | 50 | 50 | 50 | 50 | 50 | 118.097 | 1.04672 |
| tt_sample_8 | 75 | 75 | 50 | 50 | 50 | 125.645 | 1.19326 |
| tt_sample_9 | 75 | 75 | 75 | 75 | 75 | 138.533 | 1.16472 |
| tt_sample_10 | 50 | 50 | 50 | 50 | 50 | 147.048 | 0.999708 |
| tt_sample_11 | 75 | 75 | 75 | 75 | 75 | 122.279 | 1.18235 |
| tt_sample_12 | 50 | 50 | 50 | 50 | 50 | 127.194 | 1.02954 |
| tt_sample_13 | 50 | 50 | 50 | 50 | 50 | 128.543 | 1.03466 |
| tt_sample_14 | 75 | 75 | 75 | 75 | 75 | 127.367 | 1.17951 |
| tt_sample_15 | 75 | 75 | 75 | 75 | 75 | 136.532 | 1.16049 |
| tt_sample_16 | 75 | 75 | 75 | 75 | 75 | 127.139 | 1.17052 |
| tt_sample_17 | 75 | 75 | 75 | 75 | 75 | 150.65 | 1.16363 |
| tt_sample_18 | 75 | 75 | 50 | 50 | 50 | 142.228 | 1.16671 |
| tt_sample_19 | 75 | 75 | 75 | 75 | 75 | 131.794 | 1.16728 |
| tt_sample_20 | 50 | 50 | 50 | 50 | 50 | 112.022 | 1.04932 |
| tt_sample_21 | 75 | 75 | 75 | 75 | 75 | 140.114 | 1.16196 |
| tt_sample_22 | 75 | 75 | 75 | 75 | 75 | 120.395 | 1.17356 |
| tt_sample_23 | 50 | 50 | 75 | 75 | 50 | 124.584 | 1.17166 |
| tt_sample_24 | 75 | 75 | 50 | 50 | 50 | 122.384 | 1.17276 |
| tt_sample_25 | 50 | 50 | 50 | 50 | 50 | 121.998 | 1.02117 |
| tt_sample_26 | 75 | 75 | 50 | 50 | 50 | 136.31 | 1.16698 |
| tt_sample_27 | 50 | 50 | 50 | 50 | 50 | 131.37 | 1.02622 |
| tt_sample_28 | 75 | 75 | 75 | 75 | 75 | 132.631 | 1.16823 |
| tt_sample_29 | 50 | 50 | 50 | 50 | 50 | 120.757 | 1.0502 |
| tt_sample_30 | 50 | 50 | 50 | 50 | 50 | 124.607 | 1.04532 |
| tt_sample_31 | 50 | 50 | 50 | 50 | 50 | 94.7386 | 1.08487 |
| tt_sample_32 | 75 | 75 | 75 | 75 | 75 | 133.354 | 1.16458 |
| tt_sample_33 | 50 | 50 | 75 | 75 | 50 | 131.416 | 1.17279 |
| tt_sample_34 | 50 | 50 | 75 | 75 | 50 | 126.352 | 1.18143 |
| tt_sample_35 | 50 | 50 | 50 | 50 | 50 | 137.834 | 1.01801 |
| tt_sample_36 | 50 | 50 | 50 | 50 | 50 | 118.727 | 1.03778 |
| tt_sample_37 | 75 | 75 | 50 | 50 | 50 | 124.743 | 1.17285 |
| tt_sample_38 | 50 | 50 | 50 | 50 | 50 | 133.625 | 1.01906 |
| tt_sample_39 | 50 | 50 | 50 | 50 | 50 | 108.038 | 1.05537 |
| tt_sample_40 | 75 | 75 | 75 | 75 | 75 | 151.982 | 1.16278 |

## Specification faults at tt

Each fault patch (tests/faults/) was applied to a copy of commit 0e1ad8a,
the netlists were rebuilt with `make netlists`, and the hold bench was run
at tt (`signoff sim signoff/ccls_rx.toml hold --corner tt --schematic
--samples 0`).

| Fault | cmti_static_vns at tt | Note |
|---|---|---|
| none | 50 | |
| IUP at half width | 50 | the rising ramp still fails first, so halving IUP does not move the figure at tt |
| CCM path open | 0 | the top plates go 7.2 V beyond a rail |

The sign-off cannot catch either fault yet, because cmti_static fails on
the schematic at sf_1v98_125c. Once the row is met, the CCM fault will be
caught at tt, and the IUP fault will not be caught there (review R7).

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

One hold run at tt on one core (ngspice 45) spends 11.4 to 13.4 s loading
the models and about 9 s on the operating point and the two transients,
which stop once the latch leaves its state. Both full ladders without the
stop take about 26 s of transient. The largest time step is 20 ps: 5 ps and
40 ps gave the same ladder figures and the same excursion within 1 mV at
ss_1v60_m40c. These times were measured on an earlier netlist of the same
size. The whole sign-off run of commit 0e1ad8a, with the hold bench at 19
corners and 40 samples and both faults, took 19 min 4 s of processor time
and 3 min 34 s of wall time on 8 cores.

## Not run

The bench has not run on an extracted netlist, because ccls_rx has no
layout. Mismatch was run only at tt, and the faults only at tt.
