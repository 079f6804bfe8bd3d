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
| detector1_edges, detector2_edges | least number, over the bursts of the PWM pattern at rest, of the falling edges of a burst that made a pulse on D1 (the SET1 buffer's output) and of the rising edges that made a pulse on D2 (the SET2 inverter's output), each up to the next edge |

For the four cases of the first step of the ladder, a note gives the
highest SET1 (or RST1) on each falling edge and the lowest SET2 (or RST2) on
each rising edge, in percent of the supply. The own rows rest_edges_set1 and
rest_edges_set2 require detector1_edges and detector2_edges of at least 1 at
every corner and both values of vddl.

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
signoff/ccls_rx.toml`) of commit 91c2f9f, whose rows ran on the schematic
because ccls_rx has no layout yet. The tables were written by
`python3 -m ortolan.report transfer build/signoff/ccls_rx/spec/transfer`
and `python3 -m ortolan.report recovery build/signoff/ccls_rx/spec/transfer`
from that run. Each corner ran at vddl = 1.6 V and 1.98 V. The first
characterization of the hand sizing before the decision thresholds were
changed is in doc/reports/characterization.md.

| Run | delay_set_ns | delay_reset_ns | pwm_missed_rest_edges | pwm_missed_follow_edges | cmti_dynamic_rise_set_vns | cmti_dynamic_rise_reset_vns | cmti_dynamic_fall_set_vns | cmti_dynamic_fall_reset_vns | detector1_edges | detector2_edges | recovery_missed_cases |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v60_125c_vddl_1.6 | 0.612251 | 0.480484 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ff_1v60_125c_vddl_1.98 | 0.587192 | 0.451215 | 0 | 0 | 5 | 5 | 30 | 20 | 4 | 4 | 0 |
| ff_1v60_m40c_vddl_1.6 | 0.580127 | 0.415309 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ff_1v60_m40c_vddl_1.98 | 0.56729 | 0.407387 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ff_1v98_125c_vddl_1.6 | 0.481687 | 0.39526 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| ff_1v98_125c_vddl_1.98 | 0.44462 | 0.378461 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| ff_1v98_m40c_vddl_1.6 | 0.427392 | 0.31955 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| ff_1v98_m40c_vddl_1.98 | 0.400181 | 0.30505 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| fs_1v60_125c_vddl_1.6 | 0.756051 | 0.596914 | 0 | 0 | 5 | 5 | 20 | 20 | 3 | 4 | 0 |
| fs_1v60_125c_vddl_1.98 | 0.724873 | 0.568761 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| fs_1v60_m40c_vddl_1.6 | 0.712978 | 0.504023 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| fs_1v60_m40c_vddl_1.98 | 0.704602 | 0.497471 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| fs_1v98_125c_vddl_1.6 | 0.592301 | 0.449675 | 0 | 0 | 5 | 5 | 30 | 20 | 3 | 4 | 0 |
| fs_1v98_125c_vddl_1.98 | 0.556696 | 0.446217 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| fs_1v98_m40c_vddl_1.6 | 0.506212 | 0.374015 | 0 | 0 | 5 | 5 | 30 | 20 | 4 | 4 | 0 |
| fs_1v98_m40c_vddl_1.98 | 0.493965 | 0.37308 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| sf_1v60_125c_vddl_1.6 | 0.673223 | 0.529778 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| sf_1v60_125c_vddl_1.98 | 0.657971 | 0.507774 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| sf_1v60_m40c_vddl_1.6 | 0.709472 | 0.512827 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| sf_1v60_m40c_vddl_1.98 | 0.6952 | 0.484237 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| sf_1v98_125c_vddl_1.6 | 0.549218 | 0.413739 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| sf_1v98_125c_vddl_1.98 | 0.511427 | 0.412082 | 0 | 0 | 5 | 5 | 30 | 20 | 4 | 4 | 0 |
| sf_1v98_m40c_vddl_1.6 | 0.488929 | 0.358502 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| sf_1v98_m40c_vddl_1.98 | 0.481237 | 0.349358 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| ss_1v60_125c_vddl_1.6 | 0.823088 | 0.652078 | 0 | 0 | 5 | 5 | 20 | 20 | 3 | 4 | 0 |
| ss_1v60_125c_vddl_1.98 | 0.820671 | 0.626449 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ss_1v60_m40c_vddl_1.6 | 0.835469 | 0.615938 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ss_1v60_m40c_vddl_1.98 | 0.839324 | 0.576985 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ss_1v98_125c_vddl_1.6 | 0.638397 | 0.510023 | 0 | 0 | 5 | 5 | 20 | 20 | 3 | 4 | 0 |
| ss_1v98_125c_vddl_1.98 | 0.614532 | 0.497185 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ss_1v98_m40c_vddl_1.6 | 0.543175 | 0.438572 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| ss_1v98_m40c_vddl_1.98 | 0.550033 | 0.385652 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| tt_rchigh_1v60_125c_vddl_1.6 | 0.688815 | 0.519105 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| tt_rchigh_1v60_125c_vddl_1.98 | 0.676623 | 0.530469 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| tt_rclow_1v98_m40c_vddl_1.6 | 0.511299 | 0.376325 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| tt_rclow_1v98_m40c_vddl_1.98 | 0.486373 | 0.343724 | 0 | 0 | 5 | 5 | 30 | 30 | 4 | 4 | 0 |
| tt_vddl_1.6 | 0.586745 | 0.448788 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |
| tt_vddl_1.98 | 0.546517 | 0.435213 | 0 | 0 | 5 | 5 | 20 | 20 | 4 | 4 | 0 |

The worst delay is 0.839 ns at ss_1v60_m40c with vddl = 1.98 V, set bursts
being slower than reset bursts at every corner. No edge of the PWM pattern
was lost, at rest or with VSW following OUT. cmti_dynamic_vns is 5 V/ns at
every corner, so the row is met exactly at its limit. Both rising-ramp
cases fail at 10 V/ns in every run, because that ramp ends 0.9 ns after it
starts and the one falling edge inside it, which begins 0.725 ns after the
ramp, does not assert SET before the ramp ends, while the rising edge at
0.1 ns is cancelled on the SET2 side by the ramp (review T3). The
falling-ramp cases reach 20 or 30 V/ns and fail at the next step, where the
ramp is too short for the assertion.

The SET2 side turned every rising edge of every burst at rest into a pulse.
The SET1 side turned at least three of the four falling edges into a pulse,
and three at ss_1v60_125c, fs_1v60_125c, fs_1v98_125c and ss_1v98_125c with
vddl = 1.6 V, where the first falling edge of some bursts stays below the
buffer's threshold.

## Recovery after a ramp

All 16 recovery cases were delivered in every run. The slowest case of each
run is listed with the fastest.

| Run | slowest case | delay_ns | fastest case | delay_ns |
|---|---|--:|---|--:|
| ff_1v60_125c_vddl_1.6 | fall_20vns_1p5ns | 0.614 | rise_20vns_1p5ns | 0.442 |
| ff_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.598 | rise_5vns_7p5ns | 0.429 |
| ff_1v60_m40c_vddl_1.6 | fall_20vns_3p5ns | 0.604 | rise_20vns_3p5ns | 0.393 |
| ff_1v60_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.576 | rise_5vns_7p5ns | 0.396 |
| ff_1v98_125c_vddl_1.6 | fall_5vns_1p5ns | 0.493 | rise_5vns_1p5ns | 0.375 |
| ff_1v98_125c_vddl_1.98 | fall_20vns_1p5ns | 0.479 | rise_20vns_1p5ns | 0.358 |
| ff_1v98_m40c_vddl_1.6 | fall_20vns_0ns | 0.447 | rise_5vns_1p5ns | 0.306 |
| ff_1v98_m40c_vddl_1.98 | fall_5vns_1p5ns | 0.413 | rise_5vns_3p5ns | 0.296 |
| fs_1v60_125c_vddl_1.6 | fall_20vns_1p5ns | 0.758 | rise_5vns_1p5ns | 0.586 |
| fs_1v60_125c_vddl_1.98 | fall_5vns_1p5ns | 0.736 | rise_20vns_7p5ns | 0.553 |
| fs_1v60_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.730 | rise_20vns_7p5ns | 0.501 |
| fs_1v60_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.718 | rise_5vns_3p5ns | 0.477 |
| fs_1v98_125c_vddl_1.6 | fall_5vns_1p5ns | 0.603 | rise_20vns_3p5ns | 0.449 |
| fs_1v98_125c_vddl_1.98 | fall_20vns_1p5ns | 0.574 | rise_20vns_7p5ns | 0.435 |
| fs_1v98_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.531 | rise_5vns_1p5ns | 0.373 |
| fs_1v98_m40c_vddl_1.98 | fall_20vns_7p5ns | 0.491 | rise_20vns_7p5ns | 0.354 |
| sf_1v60_125c_vddl_1.6 | fall_20vns_1p5ns | 0.696 | rise_20vns_1p5ns | 0.501 |
| sf_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.673 | rise_5vns_1p5ns | 0.477 |
| sf_1v60_m40c_vddl_1.6 | fall_20vns_3p5ns | 0.725 | rise_5vns_7p5ns | 0.459 |
| sf_1v60_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.699 | rise_20vns_7p5ns | 0.457 |
| sf_1v98_125c_vddl_1.6 | fall_5vns_1p5ns | 0.541 | rise_5vns_1p5ns | 0.399 |
| sf_1v98_125c_vddl_1.98 | fall_20vns_1p5ns | 0.545 | rise_5vns_3p5ns | 0.403 |
| sf_1v98_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.518 | rise_5vns_7p5ns | 0.358 |
| sf_1v98_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.487 | rise_20vns_7p5ns | 0.336 |
| ss_1v60_125c_vddl_1.6 | fall_20vns_1p5ns | 0.869 | rise_5vns_3p5ns | 0.640 |
| ss_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.829 | rise_20vns_1p5ns | 0.622 |
| ss_1v60_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.848 | rise_20vns_7p5ns | 0.593 |
| ss_1v60_m40c_vddl_1.98 | fall_5vns_1p5ns | 0.844 | rise_20vns_7p5ns | 0.582 |
| ss_1v98_125c_vddl_1.6 | fall_20vns_1p5ns | 0.655 | rise_20vns_1p5ns | 0.484 |
| ss_1v98_125c_vddl_1.98 | fall_20vns_1p5ns | 0.633 | rise_5vns_1p5ns | 0.484 |
| ss_1v98_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.568 | rise_20vns_1p5ns | 0.436 |
| ss_1v98_m40c_vddl_1.98 | fall_5vns_3p5ns | 0.551 | rise_20vns_3p5ns | 0.383 |
| tt_rchigh_1v60_125c_vddl_1.6 | fall_20vns_1p5ns | 0.718 | rise_5vns_1p5ns | 0.520 |
| tt_rchigh_1v60_125c_vddl_1.98 | fall_20vns_1p5ns | 0.688 | rise_20vns_3p5ns | 0.486 |
| tt_rclow_1v98_m40c_vddl_1.6 | fall_20vns_1p5ns | 0.529 | rise_20vns_1p5ns | 0.369 |
| tt_rclow_1v98_m40c_vddl_1.98 | fall_20vns_1p5ns | 0.472 | rise_5vns_7p5ns | 0.342 |
| tt_vddl_1.6 | fall_20vns_1p5ns | 0.607 | rise_5vns_1p5ns | 0.417 |
| tt_vddl_1.98 | fall_20vns_1p5ns | 0.561 | rise_20vns_1p5ns | 0.390 |

The slowest case is a set burst 1.5 ns after a falling 20 V/ns ramp at
ss_1v60_125c with vddl = 1.6 V, which took 0.869 ns. The first characterization
had its slowest case at 1.887 ns, a reset burst at the end of a rising
20 V/ns ramp at the same corner, while the compensation copies still
overcompensated at A1. The cascode bias of the compensation stage now lets
the copies lead M1 by less (doc/reports/compensation.md), and the same case
takes 0.758 ns.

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
