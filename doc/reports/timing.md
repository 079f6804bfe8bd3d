# Sign-off time

CI must end within 60 minutes on the eight cores of the machine that runs
it, and its time on two cores is reported beside it. This report gives the
cost of each bench and of whole runs of `.ci/run`, measured on this
machine.

## Benches

Each bench was run alone at tt on one core, from the decks of the sign-off
run of commit 2b741da, with the sign-off's ngspice init file. Loading is
the run of the same deck with its control block replaced by an operating
point, so it holds the loading of the models, the parsing and the
operating point.

| Bench | Loading (s) | Whole run (s) | Simulated (ns) | s per simulated ns | Largest step |
|---|--:|--:|--:|--:|---|
| balance | 0.25 | 0.41 | operating points only | | |
| rest | 1.46 | 1.67 | operating point only | | |
| hold | 0.95 | 11.65 | 144.6 | 0.074 | 20 ps |
| transfer | 0.72 | 41.88 | 1072.5 | 0.038 | 100 ps |

Loading the kit's models takes about 1 s, far from the 10 s that the plan
assumed, because the sign-off reads the continuous model files of the
combined library. The transients dominate. The hold run stops once the
latch leaves its state, so its length varies with the corner and sample (69 ns to
193 ns for both states together in that sign-off run). The transfer run always covers its
whole schedule unless the dynamic ladder fails its OUT check, and at tt it
did not. The time step of the transfer bench is discussed in
doc/reports/transfer.md.

## A whole sign-off run

A run of `signoff run signoff/ccls_rx.toml` simulates:

| Item | Runs |
|---|--:|
| hold, 19 corners, 40 samples at tt and, from commit 91c2f9f, 40 at sf_1v98_125c | 99 |
| transfer, 19 corners at vddl 1.6 V and 1.98 V | 38 |
| rest and balance, 19 corners each | 38 |
| the two specification faults (the cmti_static row alone) | 38 |

The sign-off run of commit 2b741da on eight cores took 7 min 34 s of wall
time and 54 min 12 s of processor time (`time signoff run
signoff/ccls_rx.toml`), of which the spec group took 371 s and the faults
group 91 s of wall time. The sign-off run of commit 91c2f9f, with the 40
samples at sf_1v98_125c, took 12 min 49 s of wall time and 79 min 32 s of
processor time on eight cores, the spec group 676 s and the faults group
90 s.

## CI on two cores

`.ci/run` on a clean clone in /work/clean, with an empty HOME and under
`taskset -c 0,1`, was measured twice.

| Step | Commit 4296044 (s) | Commit 2302e6a (s) |
|---|--:|--:|
| `make test` | 425 (128 tests) | 493 (141 tests) |
| drc and pex of cap_array and rx_path | 123 | 153 |
| spec group | 1461 | 2283 |
| faults group | 261 | 214 |
| whole run | 2181 (36 min 21 s) | 3031 (50 min 31 s) |

The group times are the sign-off's own and overlap, because the sign-off
runs groups side by side. Both runs passed. Other simulations ran on the
remaining six cores of the machine during both measurements, lighter during the second. Commit
2302e6a adds the 40 samples of the own row cmti_static_mc_hot, and its
sizing holds the hold ladder to 75 V/ns or more at every corner, so every
hold run climbs further and lasts longer. The remaining margin is about 9
minutes. The extracted ccls_rx does not exist yet, and its parasitics will
slow every hold and transfer run, so the benches will have to be shortened
when it is drawn. The cheapest cuts found so far are a stop of the dynamic
ladder at the first case that does not assert SET or RESET inside its ramp
(every run fails the rising cases at 10 V/ns, and the three steps above it
are about 11 % of the simulated time of a transfer run) and a largest step of 200 ps in the
transfer bench (0.85 times the run time of 100 ps on the earlier schedule,
and delay_set_ns 4 % longer at tt).

## CI with the transistor cells drawn

From commit be79f92 CI also builds and checks the layouts of comp_input,
bias, por and latch, runs the matching check, and runs the bias bench on
the extracted bias and por cells at every corner (19 runs of about 24 s of
one core each). The rows of ccls_rx still run on its schematic, so the
spec group costs what it did. Each run below used a clean clone with an
empty HOME.

| Step | Commit 5246822, cores 2 to 7 (s) | Commit 998d38e, cores 0 and 1 (s) |
|---|--:|--:|
| `make test` | 574 (494 tests) | 597 (494 tests) |
| drc, lvs and pex of six cells | 61, 3, 15 | 13, 64, 70 |
| spec group | 692 | 2016 |
| faults group | 130 | 288 |
| whole run | 1446 (24 min 6 s) | 2953 (49 min 13 s) |

The six-core run took 24 minutes against the 60 allowed on eight cores,
and the two-core run 49 minutes. The sign-off runs its groups side by side,
so their times overlap. The two runs were made one after the other, and
998d38e differs from 5246822 only in two cleanups of the row generator that
leave every GDS byte for byte the same.

CI of commit 4f1843e, which adds only the export cleanup and this report's
first table, ran on all eight cores of a clean clone with an empty HOME in
1206 s (20 min 6 s): `make test` 525 s (494 tests), spec group 537 s,
faults group 96 s.

## The receiver on its extraction

From commit 886bfb1 the rows of the whole receiver run on its own
extraction. Each bench below was run alone at tt
with `signoff sim`, while other runs shared the machine, and the table
gives the processor time of the whole command (extraction, model loading
and every run of the bench at that corner), read with `/usr/bin/time`.
The hold bench stops a state once the latch leaves it, so a netlist on
which the receiver fails early runs shorter.

| Bench at tt | Schematic (s) | Own extraction (s) | RC, VDDH, VSSH and GND merged (s) | Sign-off RC extraction (s) |
|---|--:|--:|--:|--:|
| hold, both states | 17 | 27 | 207 (passed to 100 V/ns) | 1041 (stopped at 75 and 200 V/ns); 386 on a first drawing (stopped at 10 and 50 V/ns) |
| transfer, vddl 1.6 and 1.98 V | 94 | 88 | | |

The sign-off's RC extraction ran about 40 to 65 times slower than the
schematic for each simulated nanosecond, which no CI budget holds for 99 hold runs,
38 transfer runs and 38 fault runs. The own extraction runs the hold bench
1.6 times as long as the schematic, and the transfer bench no longer,
because its dynamic ladder stops at the first case that fails on the
extracted receiver.

The sign-off run of that commit's working tree on eight cores took
13 min 26 s of wall time and 82 min 33 s of processor time, the spec
group 645 s and the faults group 159 s.

## CI with the whole receiver drawn

Each run below used a clean clone with an empty HOME. The sign-off runs
its groups side by side, so their times overlap.

| Step | Commit ce685c5, eight cores (s) | Commit 57b0aa8, eight cores (s) | Commit 57b0aa8, cores 0 and 1 (s) |
|---|--:|--:|--:|
| `make test` | 513 (531 tests) | 542 (532 tests) | 503 (532 tests) |
| drc, lvs and pex of seven cells | 20, 6, 8 | 24, 8, 10 | 17, 22, 64 |
| spec group | 622 | 630 | 2174 |
| faults group (four faults) | 304 | 304 | 561 |
| whole run | 1490 (24 min 50 s) | 1531 (25 min 31 s) | 3289 (54 min 49 s) |

CI ends in about 25 minutes on eight cores, against the 60 allowed, and
in 55 minutes on two. The two-core run of 57b0aa8 was made after its
eight-core run, with nothing else running on the machine.

Commit 91d8d30 adds the sizer's corners from the target, its margins and
the input-stage axis, and the tests that go with them; the sign-off runs
the same items.

| Step | Commit 91d8d30, eight cores (s) | Commit 91d8d30, cores 0 and 1 (s) |
|---|--:|--:|
| `make test` | 541 (612 tests) | 519 (612 tests) |
| drc, lvs and pex of seven cells | 16, 6, 7 | 14, 18, 52 |
| spec group | 656 | 1850 |
| faults group (four faults) | 362 | 422 |
| whole run | 1606 (26 min 46 s) | 2838 (47 min 18 s) |

The two-core run was made after the eight-core run, with one
single-threaded sizing run on another core for part of it.

Commit 7b840d4 differs from 91d8d30 only in documents. Its eight-core run
was made on a freshly started machine with nothing else running; its
two-core run came after it, while cores 2 to 7 built the device tables
(six processes for its first minutes), made two sizings and their netlists,
and ran single-threaded ngspice runs of the trials
(doc/reports/trial_numerics.md), up to six at a time.

| Step | Commit 7b840d4, eight cores (s) | Commit 7b840d4, cores 0 and 1 (s) |
|---|--:|--:|
| `make test` | 297 (612 tests) | 300 (612 tests) |
| drc, lvs and pex of seven cells | 9, 3, 4 | 9, 13, 13 |
| spec group | 302 | 1082 |
| faults group (four faults) | 152 | 291 |
| whole run | 784 (13 min 4 s) | 1702 (28 min 22 s) |

The eight-core run took half the time of the one at 91d8d30 with the same
items and the same results (spec 15 of 19, faults 3 of 4, SIGNOFF OPEN);
what else ran on the machine during the earlier run is not recorded, and
no cause of the difference was looked for.

## The receiver on the extraction with the rails' resistance

From the commit that gives the tub its own metal, the receiver's rows run
on an extraction that keeps the resistance of VDDH and VSSH (8088
resistors), and the sign-off runs ngspice with the KLU solver. The
sign-off run of that tree on eight cores, with nothing else on the
machine but one niced `signoff sim` run of 41 hold runs, took 40 min 53 s
of wall time and 264 min of processor time (`/usr/bin/time -v signoff run
signoff/ccls_rx.toml`), the spec group 1846 s and the faults group 607 s.
The niced run, starved by the sign-off, timed out and was repeated alone
afterwards.

`.ci/run` of commit a554b08, on a clean clone with an empty HOME:

| Step | Commit a554b08, eight cores (s) | Commit a554b08, cores 0 and 1 (s) |
|---|--:|--:|
| `make test` (pytest alone) | 225 (635 tests) | 235 (635 tests) |
| drc, lvs and pex of seven cells | 9, 3, 4 | 12, 11, 88 |
| spec group | 1658 | 6163 |
| faults group (four faults) | 506 | 869 |
| whole run | 2420 (40 min 20 s) | 7297 (2 h 1 min 37 s) |

The eight-core run took 40 minutes against the 60 allowed, and 243 min of
processor time, with nothing else on the machine. The two-core run, made after it under
`taskset -c 0,1` with nothing else running, took 2 hours; both passed
(SIGNOFF OPEN, with the same open items). The sign-off runs its groups
side by side, so their times overlap. The 60-minute bound is set for eight
cores; on two the receiver's rows on the extraction with the rails'
resistance need twice that.
