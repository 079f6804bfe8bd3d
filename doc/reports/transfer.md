# Transfer bench on the schematic

The transfer bench (xschem/transfer_tb.sch, schedule and measurement in
ortolan/transfer.py) drives the whole receiver with the transmitter of the
plan and measures what it delivers: the delay of a burst, the bursts that
set or reset the latch during a ramp of VSW, the edges lost in a PWM
pattern, and the delivery of bursts shortly after a ramp. It runs in one
ngspice process with two transients.

## Stimulus

A burst is four pulses on VPS (set) or VPR (reset), each 0.625 ns high and
0.625 ns low, with linear edges of 125 ps from 0 to 100 % (100 ps from 10 to
90 %) and a swing of vddl. VCC is vddl. The first edge of a burst rises,
and the whole burst lasts 5 ns. VDDH - VSSH is vdd throughout.

The main transient holds three sections, in this order.

| Section | Contents |
|---|---|
| PWM at rest | a reset burst at 5 ns, then 16 bursts every 20 ns from 20 ns (25 MHz), set and reset in turn, with VSW at 0 V |
| recovery | for 5 and 20 V/ns, for 0, 1.5, 3.5 and 7.5 ns, a rising 9 V ramp followed after that time by a reset burst, then a falling ramp followed by a set burst |
| dynamic ladder | for 5, 10, 20, 30 and 50 V/ns, the four cases of a burst that starts 0.1 ns into a 9 V ramp: set and reset, each inside a rising and a falling ramp |

Each recovery case leaves the latch and VSW where the next one starts, so
only the first needs a preset burst. Each step of the ladder has one preset
burst at rest, and the steps alternate in which case comes first, so that
every case starts from the opposite latch state. The gap between the end of
a burst and the next ramp is 3 ns.

The follow transient repeats the PWM section with VSW following OUT. A
behavioural half bridge in the testbench turns the OUT level into a 0 or
9 V target, delays it by 5 ns in an ideal transmission line, and slews VSW
towards it at 5 V/ns through a current-limited capacitor. The half bridge
is active only in this transient (parameter follow).

The main transient stops at the first check of the ladder that finds OUT in
the wrong state, either at the start of a case or 2.5 ns after its first
edge, so that the ladder runs only while the step before it passed. The
stop comes from a check source and a behavioural comparator in the
testbench. The largest time step is 100 ps.

## Figures

| Figure | Definition |
|---|---|
| delay_set_ns, delay_reset_ns | worst delay of the set or reset bursts of the PWM pattern at rest, from the 50 % point of the first capacitor edge to OUT at half of VDDH - VSSH |
| delay_ns | the larger of the two, the figure of the delay rows |
| pwm_missed_rest_edges, pwm_missed_follow_edges | half periods of the PWM pattern that end with OUT in the wrong state, at rest and with VSW following OUT |
| pwm_missed_edges | their sum, the figure of the pwm_missed row |
| cmti_dynamic_POLARITY_KIND_vns | highest step that the case passed, with every step below it |
| cmti_dynamic_vns | least of the four cases, the figure of the cmti_dynamic row |
| recovery_POLARITY_SLEWvns_AFTERns_delay_ns | delay of a delivered recovery case, with 1p5 for 1.5 |
| recovery_missed_cases | recovery cases not delivered within 2.5 ns of their first edge |

A case of the ladder passes when OUT is in the opposite state at the start
of the ramp, the SET (or RESET) net is low at the first edge, rises through
half of the supply before the ramp ends, the latest edge that began before
that crossing ends inside the ramp, and OUT reaches the new state within
2.5 ns of the first edge. A ramp of 50 V/ns lasts 0.18 ns and cannot hold
the first edge, which ends 0.225 ns after the ramp starts, so the ladder
cannot pass that step. A burst of the PWM pattern that does not switch OUT
within its half period is given the rest of the half period as its delay,
and a note says so. A recovery case that finds OUT already in the new
state, because the case before it was not delivered, counts as missed and
is named in a note.

The measurement fails, and the run with it, when a waveform file is
missing or has an unparsed line, when VSSH does not follow the schedule in
the main transient, when the main transient ends early other than at a
failed check of the ladder, or when VSW has not reached the level that OUT
calls for 7.3 ns after an OUT change in the follow transient.

## Results on the schematic

Every figure below comes from one sign-off run (`signoff run
signoff/ccls_rx.toml`) of commit 2b741da, whose rows ran on the schematic
because ccls_rx has no layout yet. The tables were written by
`python3 -m ortolan.report transfer build/signoff/ccls_rx/spec/transfer`
and `python3 -m ortolan.report recovery build/signoff/ccls_rx/spec/transfer`
from that run. Each corner ran at vddl = 1.6 V and 1.98 V.

| Run | delay_set_ns | delay_reset_ns | pwm_missed_rest_edges | pwm_missed_follow_edges | cmti_dynamic_rise_set_vns | cmti_dynamic_rise_reset_vns | cmti_dynamic_fall_set_vns | cmti_dynamic_fall_reset_vns | recovery_missed_cases |
|---|---|---|---|---|---|---|---|---|---|
| ff_1v60_125c_vddl_1.6 | 0.601572 | 0.467847 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ff_1v60_125c_vddl_1.98 | 0.553075 | 0.438184 | 0 | 0 | 5 | 5 | 30 | 20 | 0 |
| ff_1v60_m40c_vddl_1.6 | 0.529906 | 0.389916 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ff_1v60_m40c_vddl_1.98 | 0.499664 | 0.339881 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| ff_1v98_125c_vddl_1.6 | 0.498027 | 0.396186 | 0 | 0 | 5 | 5 | 30 | 20 | 0 |
| ff_1v98_125c_vddl_1.98 | 0.433642 | 0.353991 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| ff_1v98_m40c_vddl_1.6 | 0.391377 | 0.302517 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| ff_1v98_m40c_vddl_1.98 | 0.375244 | 0.266599 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| fs_1v60_125c_vddl_1.6 | 0.744011 | 0.600925 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| fs_1v60_125c_vddl_1.98 | 0.688267 | 0.517768 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| fs_1v60_m40c_vddl_1.6 | 0.637274 | 0.476477 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| fs_1v60_m40c_vddl_1.98 | 0.611548 | 0.454242 | 0 | 0 | 5 | 5 | 30 | 20 | 0 |
| fs_1v98_125c_vddl_1.6 | 0.588551 | 0.475192 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| fs_1v98_125c_vddl_1.98 | 0.545387 | 0.43505 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| fs_1v98_m40c_vddl_1.6 | 0.475504 | 0.347236 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| fs_1v98_m40c_vddl_1.98 | 0.439329 | 0.335632 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| sf_1v60_125c_vddl_1.6 | 0.660384 | 0.526415 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| sf_1v60_125c_vddl_1.98 | 0.618523 | 0.467413 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| sf_1v60_m40c_vddl_1.6 | 0.631985 | 0.44996 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| sf_1v60_m40c_vddl_1.98 | 0.600725 | 0.415952 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| sf_1v98_125c_vddl_1.6 | 0.529999 | 0.437393 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| sf_1v98_125c_vddl_1.98 | 0.500097 | 0.390485 | 0 | 0 | 5 | 5 | 30 | 20 | 0 |
| sf_1v98_m40c_vddl_1.6 | 0.469052 | 0.342596 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| sf_1v98_m40c_vddl_1.98 | 0.428336 | 0.302403 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| ss_1v60_125c_vddl_1.6 | 0.82842 | 0.658327 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ss_1v60_125c_vddl_1.98 | 0.750651 | 0.582549 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ss_1v60_m40c_vddl_1.6 | 0.738221 | 0.534754 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ss_1v60_m40c_vddl_1.98 | 0.712866 | 0.465346 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ss_1v98_125c_vddl_1.6 | 0.648773 | 0.530931 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ss_1v98_125c_vddl_1.98 | 0.602903 | 0.476605 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| ss_1v98_m40c_vddl_1.6 | 0.52942 | 0.394361 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| ss_1v98_m40c_vddl_1.98 | 0.493446 | 0.37537 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| tt_rchigh_1v60_125c_vddl_1.6 | 0.662578 | 0.52335 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| tt_rchigh_1v60_125c_vddl_1.98 | 0.627177 | 0.47518 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| tt_rclow_1v98_m40c_vddl_1.6 | 0.481946 | 0.364726 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| tt_rclow_1v98_m40c_vddl_1.98 | 0.439022 | 0.319091 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |
| tt_vddl_1.6 | 0.544819 | 0.42469 | 0 | 0 | 5 | 5 | 20 | 20 | 0 |
| tt_vddl_1.98 | 0.52785 | 0.364141 | 0 | 0 | 5 | 5 | 30 | 30 | 0 |

The worst delay is 0.828 ns at ss_1v60_125c with vddl = 1.6 V, set bursts
being slower than reset bursts at every corner. No edge of the PWM pattern
was lost, at rest or with VSW following OUT. cmti_dynamic_vns is 5 V/ns at
every corner, so the row is met exactly at its limit. In every run both
rising-ramp cases fail at 10 V/ns, because the ramp ends 0.9 ns after it
starts and the only falling edge inside it begins 0.725 ns after the ramp,
so SET1 is not asserted before the ramp ends, while the rising edge at
0.1 ns is cancelled by the ramp on the SET2 side (review T3). The
falling-ramp cases reach 20 or 30 V/ns, and fail at the next step because
the ramp is too short for the assertion.

## Recovery after a ramp

All 16 recovery cases were delivered in every run. The slowest case of each
run is listed with the fastest.

| Run | slowest case | delay_ns | fastest case | delay_ns |
|---|---|--:|---|--:|
| ff_1v60_125c_vddl_1.6 | fall_20vns_1p5ns | 0.624 | rise_20vns_1p5ns | 0.454 |
| ff_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.561 | rise_5vns_7p5ns | 0.420 |
| ff_1v60_m40c_vddl_1.6 | fall_20vns_0ns | 0.567 | rise_20vns_3p5ns | 0.378 |
| ff_1v60_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.522 | rise_20vns_1p5ns | 0.337 |
| ff_1v98_125c_vddl_1.6 | fall_20vns_1p5ns | 0.519 | rise_20vns_1p5ns | 0.386 |
| ff_1v98_125c_vddl_1.98 | fall_5vns_1p5ns | 0.464 | rise_20vns_1p5ns | 0.336 |
| ff_1v98_m40c_vddl_1.6 | fall_20vns_0ns | 0.437 | rise_5vns_1p5ns | 0.288 |
| ff_1v98_m40c_vddl_1.98 | fall_20vns_0ns | 0.387 | rise_5vns_1p5ns | 0.265 |
| fs_1v60_125c_vddl_1.6 | rise_20vns_0ns | 1.398 | rise_5vns_1p5ns | 0.575 |
| fs_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.706 | rise_5vns_1p5ns | 0.499 |
| fs_1v60_m40c_vddl_1.6 | fall_20vns_0ns | 0.704 | rise_5vns_1p5ns | 0.442 |
| fs_1v60_m40c_vddl_1.98 | fall_20vns_0ns | 0.636 | rise_20vns_3p5ns | 0.410 |
| fs_1v98_125c_vddl_1.6 | rise_20vns_0ns | 1.218 | rise_5vns_1p5ns | 0.460 |
| fs_1v98_125c_vddl_1.98 | fall_20vns_1p5ns | 0.550 | rise_20vns_1p5ns | 0.400 |
| fs_1v98_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.505 | rise_20vns_1p5ns | 0.334 |
| fs_1v98_m40c_vddl_1.98 | fall_20vns_0ns | 0.455 | rise_20vns_3p5ns | 0.330 |
| sf_1v60_125c_vddl_1.6 | rise_20vns_0ns | 0.771 | rise_20vns_1p5ns | 0.495 |
| sf_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.642 | rise_20vns_1p5ns | 0.450 |
| sf_1v60_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.668 | rise_20vns_1p5ns | 0.446 |
| sf_1v60_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.617 | rise_5vns_1p5ns | 0.403 |
| sf_1v98_125c_vddl_1.6 | rise_20vns_0ns | 0.601 | rise_20vns_7p5ns | 0.418 |
| sf_1v98_125c_vddl_1.98 | fall_5vns_1p5ns | 0.525 | rise_20vns_3p5ns | 0.374 |
| sf_1v98_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.473 | rise_20vns_3p5ns | 0.338 |
| sf_1v98_m40c_vddl_1.98 | fall_20vns_3p5ns | 0.438 | rise_20vns_3p5ns | 0.299 |
| ss_1v60_125c_vddl_1.6 | rise_20vns_0ns | 1.887 | rise_5vns_1p5ns | 0.630 |
| ss_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.794 | rise_5vns_1p5ns | 0.566 |
| ss_1v60_m40c_vddl_1.6 | fall_20vns_0ns | 0.799 | rise_20vns_1p5ns | 0.503 |
| ss_1v60_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.749 | rise_20vns_3p5ns | 0.463 |
| ss_1v98_125c_vddl_1.6 | rise_20vns_0ns | 1.767 | rise_20vns_1p5ns | 0.510 |
| ss_1v98_125c_vddl_1.98 | fall_5vns_1p5ns | 0.609 | rise_20vns_1p5ns | 0.439 |
| ss_1v98_m40c_vddl_1.6 | fall_20vns_0ns | 0.552 | rise_20vns_1p5ns | 0.373 |
| ss_1v98_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.514 | rise_20vns_1p5ns | 0.374 |
| tt_rchigh_1v60_125c_vddl_1.6 | fall_20vns_1p5ns | 0.706 | rise_20vns_1p5ns | 0.496 |
| tt_rchigh_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.638 | rise_5vns_7p5ns | 0.457 |
| tt_rclow_1v98_m40c_vddl_1.6 | fall_20vns_0ns | 0.552 | rise_20vns_1p5ns | 0.362 |
| tt_rclow_1v98_m40c_vddl_1.98 | fall_20vns_0ns | 0.471 | rise_20vns_1p5ns | 0.313 |
| tt_vddl_1.6 | fall_20vns_0ns | 0.600 | rise_5vns_3p5ns | 0.407 |
| tt_vddl_1.98 | fall_20vns_0ns | 0.531 | rise_20vns_1p5ns | 0.365 |

A reset burst that starts as a rising 20 V/ns ramp ends is the slowest
case at the slow and mixed corners at 125 C with vddl = 1.6 V, up to
1.887 ns at ss_1v60_125c, against 0.63 ns for the fastest case there. Its
edges arrive while the compensation copies still supply more than the ramp
current at A1 (doc/reports/compensation.md), so the first falling edge is
absorbed. After 1.5 ns the same case takes 0.63 ns or less. This is the tail
that review R4 describes, and it stays inside the 2.5 ns of the delay row.

## A receiver blind during the ramp

tests/faults/gate_while_moving.patch is a deliberate test bug that holds
SET and RESET low while VSW moves faster than 1 V/ns. tests/test_transfer.py
applies it to a copy of the project, builds the transfer netlist there, and
runs it at tt (vdd and vddl 1.8 V, ngspice without the sign-off's init
file) beside the unchanged netlist. The unchanged receiver gives 5 V/ns,
and the gated one 0 V/ns, because no SET or RESET is asserted before a
ramp ends. A bench that accepted a set delivered after the ramp would pass
the gated receiver (review R6).

## Run time

At tt, one transfer run on one core of this machine spends 0.7 s on loading
the models and the operating point and 41 s on the two transients, which
cover 1072.5 ns of simulated time (0.038 s for each simulated ns at a
largest step of 100 ps). With a largest step of 20 ps the same run took
124 s, with 50 ps 72 s and with 200 ps 51 s on an earlier schedule of 79
bursts, and delay_set_ns at tt moved from 0.531 ns (20 ps) to 0.547 ns
(50 ps), 0.545 ns (100 ps) and 0.565 ns (200 ps), while the counts and ladder
steps stayed the same and the recovery delays moved by up to 0.04 ns. 100 ps was chosen for the sign-off.
