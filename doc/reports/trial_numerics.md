# Trial runs that ngspice did not finish

Three runs of the trials of the 200 fF targets gave no figure
(doc/reports/second_target.md, doc/reports/second_tight.md): the transfer
bench at ss_1v60_m40c with VCC 1.6 V and 1.98 V for specs/second_200ff.yaml,
and the hold bench at sf_1v98_125c for
tests/cases/targets/second_200ff_margin13.yaml. This report gives what
stopped them. It is not a sign-off: every figure below is of the schematic,
and those marked gear, trtol or reltol come from a deck that differs from
the sign-off's.

## How the runs were made

At commit 7b840d4, each sizing was made and netlisted as `make trial` does
(`python3 -m ortolan size TARGET` into build/trial/NAME, a copy of the tree
with that sizing, `make netlists` in the copy), and the bench was run with
`signoff sim signoff/ccls_rx.toml BENCH --schematic --corner C [--at vddl=V]
--samples 0` in the copy. The deck that run left (run.sp of its run folder)
was then run again with `ngspice -b run.sp`, SPICE_USERINIT_DIR set to the
sign-off's init folder of that run (spice/.spiceinit, with
`ngbehavior=hsa`), one core each, and only one line added after
`.option seed=1`:

| Name | Line added |
|---|---|
| trap | none: the sign-off's deck, trapezoidal integration |
| gear | `.option method=gear` |
| trtol | `.option trtol=1` |
| reltol | `.option reltol=1e-4 abstol=1e-14` |

The figures were read from each folder with the bench's own measurement,
`python3 -m ortolan.transfer measure .` or `python3 -m ortolan.hold
measure .`.

## What stopped them

The transfer run at ss_1v60_m40c with VCC 1.6 V stops at 702.31 ns with
"Timestep too small; timestep = 1.25e-22: trouble with node vdd#branch".
That is inside the falling ramp of 50 V/ns of the dynamic ladder (VSSH from
9 V to 0 V between 702.2 and 702.38 ns, VSSH at 3.62 V when it stopped,
OUT at VDDH). That is the top step of the dynamic ladder; in the runs
that ended, cmti_dynamic (5 V/ns) is set by the rising ramps of 10 V/ns,
which come earlier. The same deck with any one of the three lines added runs
to its end at 732.5 ns. With VCC 1.98 V only gear ended: the deck as the
sign-off runs it, and with trtol or reltol, had not finished when
`timeout 2400` stopped them.

| Run, sizing of specs/second_200ff.yaml | trap | gear | trtol | reltol |
|---|---|---|---|---|
| transfer, ss_1v60_m40c, VCC 1.6 V: delay ns | stopped at 702.31 ns | 0.792 | 0.778 | 0.775 |
| cmti_dynamic V/ns | | 5 | 5 | 5 |
| pwm_missed_edges | | 0 | 0 | 0 |
| detector edges, SET1 and SET2 sides | | 1, 4 | 1, 4 | 1, 4 |
| transfer, ss_1v60_m40c, VCC 1.98 V: delay ns | not finished after 40 minutes | 0.778 (24.5 s) | not finished after 40 minutes | not finished after 40 minutes |
| cmti_dynamic V/ns | | 5 | | |
| pwm_missed_edges | | 0 | | |
| detector edges, SET1 and SET2 sides | | 1, 4 | | |

| Run, sizing of tests/cases/targets/second_200ff_margin13.yaml | trap | gear |
|---|---|---|
| hold, sf_1v98_125c: cmti_static V/ns | not finished after 20 minutes (1200.6 s, signoff sim's time-out) | 50 (5.3 s) |
| iq uA | | 140.2 |

Against the target's rows (cmti_static at least 30 V/ns, iq at most
300 uA, delay at most 2.5 ns, cmti_dynamic at least 5 V/ns, no missed
edge), every figure of the gear, trtol and reltol runs holds. With the
trial tables, both sizings then hold every row at their three corners, on
the schematic, with an integration method other than the sign-off's.
The least detector count, 1 of 4 falling edges of a burst at rest on the
SET1 side at ss_1v60_m40c, meets the row's least of 1 with nothing to
spare.

## Gear against the sign-off's deck where both finish

For the sizing of specs/second_200ff.yaml, at corners where the
trapezoidal runs finish:

| Run | trap | gear |
|---|--:|--:|
| hold, ss_1v60_m40c: cmti_static V/ns | 75 | 75 |
| iq uA | 55.26 | 55.25 |
| transfer, tt, VCC 1.6 V: delay ns | 0.580 | 0.548 |
| transfer, tt, VCC 1.98 V: delay ns | 0.557 | 0.536 |
| cmti_dynamic V/ns, both VCC | 5 | 5 |
| detector edges, both VCC | 4, 4 | 4, 4 |

Gear gives the same ladder steps and iq within 0.1 %, and delays 4 to 6 %
shorter. At ss_1v60_m40c with VCC 1.6 V, trtol and reltol, which keep the
trapezoidal method, give delays 2 % below gear's.

## What is not done

The sign-off's benches keep trapezoidal integration, so `make
second-target` and `make second-target-tight` still report these corners
as not measured, and the pending row ortolan:second-target stays. Moving
the benches of the signed-off receiver to gear changes the method of every
signed-off figure and was not tried here; the runs above are the analysis
of why the trials stopped, not a sign-off of the two sizings. Why the
trapezoidal steps collapse on these sizings and not on the specification's
own (whose 38 transfer runs finish in every sign-off) was not traced
further than the ramp and node named above.
