# Trip-slew bench

The trip-slew bench (xschem/tripslew_tb.sch, measured by ortolan/tripslew.py)
finds the least VSW slew that flips the latch of ccls_rx, for each latch
state and ramp polarity, to within 5 %. Each run presets the latch with one
burst of the transmitter at 5 ns (a set burst for the high state, a reset
burst for the low state) and then ramps VSSH once over 9 V, starting at
20 ns. A run flips if OUT crosses half of VDDH - VSSH between the start of
the ramp and 5 ns after its end. The bench takes vdd and vddl as the hold
bench does, and VSSH is a behavioural source with a pwl function of time for
the reason given in doc/reports/hold.md.

## Search

All four searches and the fixed runs below run in one ngspice process. The
control block changes the slew with `alterparam` and `reset`, so every run
starts from its own operating point.

Each search first climbs a fixed scan of 5, 10, 20, 30, 50, 75, 100, 150,
200, 300 and 400 V/ns and stops at the first step that flips. It then halves
the interval between the last step that held and that step geometrically,
four times in every case. Four halvings bring the widest interval of the
scan (5 to 10 V/ns) to a ratio of 1.044, below 1.05. A search therefore
takes one run if 5 V/ns flips, 11 runs if no step flips, and otherwise the
scan up to the step that flipped plus four runs, 15 at most.

Because the scan climbs from the bottom, a latch that flips only in a band
of slews and holds again above it gives the lower edge of the band. A
search that tried the top of the range first would stop at a held 400 V/ns
there.

| Outcome | Figure | Note |
|---|---|---|
| 5 V/ns flips | 0 | the case flipped at the least slew of the search |
| no step of the scan flips | 400 | the search ran out |
| otherwise | highest slew that held below the least that flipped | the slews that held and flipped last |

The deck echoes every run and its outcome, but the figures are decided in
Python from the waveform files (`wrdata`). The measurement replays each
search with its own decisions and checks VSSH, VPS and VPR of every file
against the schedule of the run that its replay expects, within 10 mV. A
deck that decided a run otherwise therefore fails the check. The
measurement also fails on a missing or garbled file, a run that ends before
its window, a preset burst that left the latch out of its state, a file
beyond the runs of a search, and a decision node that has not returned past
half the supply by the end of its run. No figure is printed then.

## Figures

The decision-node figures are taken on the set path (SET1 and SET2 of
XSET), in percent of VDDH - VSSH above VSSH, from five fixed runs.

| Figure | Run | Definition |
|---|---|---|
| trip_high_rise_vns, trip_high_fall_vns, trip_low_rise_vns, trip_low_fall_vns | searches | highest slew that held below the least that flipped |
| glitch_set1_rise20_pct | rising 20 V/ns ramp, no burst | highest SET1 from the start of the ramp to 5 ns after its end |
| glitch_set2_fall20_pct | falling 20 V/ns ramp, no burst | lowest SET2 in the same window |
| edge_set1_rest_pct | set burst, VSW at 0 V | highest SET1 within 0.6 ns of the 50 % point of the first falling VPS edge |
| edge_set1_rest_width_ns | set burst, VSW at 0 V | time that SET1 stays above 50 % after that edge |
| edge_set2_rest_pct | set burst, VSW at 0 V | lowest SET2 within 0.6 ns of the first rising VPS edge |
| edge_set2_rest_width_ns | set burst, VSW at 0 V | time that SET2 stays below 50 % after that edge |
| edge_set1_rise20_pct | one falling VPS edge 0.1 ns into a rising 20 V/ns ramp | highest SET1 within 0.6 ns of the edge |
| edge_set2_fall20_pct | one rising VPS edge 0.1 ns into a falling 20 V/ns ramp | lowest SET2 within 0.6 ns of the edge |

A width is 0 when the node does not cross 50 % within 0.6 ns of the edge.

## Running

`make tripslew CORNER=<corner>` netlists the bench, writes build/tripslew/<corner>/deck.spice
with the corner's section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice,
its temperature and vdd = vddl = the corner's supply, and runs ngspice
there with the lines of the sign-off's init file
(build/signoff/ccls_rx.sim.hold/spice/.spiceinit, which must exist).
`SIZING=<file>` builds the sizes and the netlist of another sizing file
under build/alt/<name>/ and runs there, leaving build/netlist and
build/sizes alone. The sign-off itself reads the continuous model files of
the combined library. `python3 -m ortolan.tripslew measure` can serve as
the post of a `signoff sim` bench. It was used that way with the earlier
search of the bench, but not with the present one.

## Results

The runs were made on commit 03274ea, with the bench files not yet
committed in the working tree (they were committed in 05560bc, where the
bench reads its library sections from ortolan/tables.py instead of the
tests' helper, with the same sections), by `make tripslew CORNER=tt`,
`make tripslew CORNER=sf_1v98_125c` and `make tripslew CORNER=ss_1v60_m40c`,
side by side.

| Figure | tt | sf_1v98_125c | ss_1v60_m40c |
|---|--:|--:|--:|
| trip_high_rise_vns | 125.618 | 96.4679 | 142.587 |
| trip_high_fall_vns | 182.804 | 215.798 | 400 |
| trip_low_rise_vns | 119.41 | 88.1737 | 142.587 |
| trip_low_fall_vns | 167.087 | 186.121 | 400 |
| glitch_set1_rise20_pct | 35.8004 | 57.3362 | 28.3652 |
| glitch_set2_fall20_pct | 60.3953 | 58.7638 | 66.9147 |
| edge_set1_rest_pct | 94.4327 | 92.7746 | 92.595 |
| edge_set1_rest_width_ns | 0.689282 | 0.713945 | 0.621644 |
| edge_set2_rest_pct | 0.739669 | 0.895255 | 0.489413 |
| edge_set2_rest_width_ns | 1.0234 | 1.0202 | 1.01216 |
| edge_set1_rise20_pct | 97.7389 | 102.936 | 98.7557 |
| edge_set2_fall20_pct | -0.368402 | -0.363316 | -0.322914 |
| ngspice run time (s) | 274 | 281 | 262 |
| runs | 55 | 54 | 51 |

The least slew that flipped was 128.8, 186.1, 122.5 and 170.1 V/ns at tt
(high rise, high fall, low rise, low fall), 98.2, 221.3, 89.8 and 189.5 V/ns
at sf_1v98_125c, and 146.2 V/ns for both rising cases at ss_1v60_m40c. Both
falling cases at ss_1v60_m40c held every step of the scan. The runs count
the five fixed runs.

At sf_1v98_125c the high fall case held every step up to 200 V/ns and
flipped at 300 V/ns. The bisection between them flipped at 244.9 and
221.3 V/ns and held at 210.4 and 215.8 V/ns.

## IUP at half width

The tt bench was also run with the sizing of tests/faults/iup_half_width.patch
(MUP at 6 um and nf = 2 instead of 12 um and nf = 4, iup_ua 10). The patch
was applied with `patch` to a copy of design/ccls_rx.sizing.yaml in a
temporary folder, and the bench was run by `make tripslew CORNER=tt SIZING=<that copy>`
on the same commit and working tree.

| Figure | tt | tt, IUP at half width |
|---|--:|--:|
| trip_high_rise_vns | 125.618 | 125.618 |
| trip_high_fall_vns | 182.804 | 24.4949 |
| trip_low_rise_vns | 119.41 | 119.41 |
| trip_low_fall_vns | 167.087 | 23.882 |
| glitch_set1_rise20_pct | 35.8004 | 35.8004 |
| glitch_set2_fall20_pct | 60.3953 | 37.8517 |
| edge_set1_rest_pct | 94.4327 | 94.4346 |
| edge_set1_rest_width_ns | 0.689282 | 0.689482 |
| edge_set2_rest_pct | 0.739669 | 0.0550027 |
| edge_set2_rest_width_ns | 1.0234 | 5.45141 |
| edge_set1_rise20_pct | 97.7389 | 97.7389 |
| edge_set2_fall20_pct | -0.368402 | -0.9262 |
| ngspice run time (s) | 274 | 253 |
| runs | 55 | 45 |

Both falling cases hold 20 V/ns and flip at 30 V/ns, and the searches put
them at 24.5 and 23.9 V/ns (least flips 25.1 and 24.5 V/ns). The rising
cases and the SET1 figures do not change. SET2 dips to 37.9 % at a falling
20 V/ns ramp and, after a rising VPS edge at rest, stays below 50 % for
5.45 ns instead of 1.02 ns. SET2 is pulled up by MUP, the device that the
fault halves. The sign-off's fault run gave cmti_static 20 V/ns at tt for
the same fault (doc/reports/hold.md), which agrees with the falling
searches here.

## Agreement with the hold ladder

The sign-off hold bench, with a largest step of 20 ps, held 100 V/ns at tt,
75 V/ns at sf_1v98_125c and 150 V/ns at ss_1v60_m40c in all four cases, and
the rising ramp of the next step flipped both states at each corner. Its
falling cases were never run above the held step, because the rising ramp
of the next step comes first and the ladder stops there, so the ladder
bounds only the rising cases from above.

| Corner | Ladder held | Ladder flipped (rising) | Rising trips here | Falling trips here |
|---|--:|--:|---|---|
| tt | 100 | 150 | 119.4 to 125.6 | 167.1 to 182.8 |
| sf_1v98_125c | 75 | 100 | 88.2 to 96.5 | 186.1 to 215.8 |
| ss_1v60_m40c | 150 | 200 | 142.6 | 400 (ran out) |

At tt and sf_1v98_125c the rising trips lie between the ladder's held and
flipped steps, and the falling trips lie above its held step. At
ss_1v60_m40c the rising cases flip at 146.2 V/ns, below the 150 V/ns that
the ladder held at 20 ps. doc/reports/hold.md gives 100 V/ns for the hold
bench at that corner with a voltage source on VSSH, and the same figure
with the behavioural source at 5 ps, which agrees with the trips here. The
hold bench was not run at 10 ps.

## Time step

The bench uses a largest step of 10 ps, while the hold bench keeps 20 ps.
Single runs of the high rise case, made before the step was changed, trip
higher at 20 ps than at 10 or 5 ps.

| Corner | 20 ps | 10 ps | 5 ps |
|---|---|---|---|
| tt | held 133.7, flipped 138.4 | held 125, flipped 130 | held 120, flipped 130 |
| ss_1v60_m40c | held 153.4, flipped 158.7 | held 140, flipped 145 | held 140, flipped 150 |
| sf_1v98_125c | held 100, flipped 110 | held 95, flipped 100 | held 75, flipped 100 |

The rising trips at 20 ps thus read 5 to 10 % above those of 10 and 5 ps
(tt 134 to 138 V/ns against 125 to 130 V/ns, ss_1v60_m40c 153 to 159 V/ns
against 140 to 145 V/ns), more than the resolution of the search.

The falling cases depend on the step more strongly. At 20 ps the high fall
case at tt held 304 V/ns in the earlier search, and single runs held 186.1,
200, 231.3 and 250 V/ns. At 10 ps single runs flipped at 250, 304.2 and
400 V/ns, and the search above held 182.8 V/ns and flipped at 186.1 V/ns.
At 5 ps single runs held 170 and 182.8 V/ns and flipped at 186.1 V/ns (OUT
just reached 49.2 % of the supply) and 200 V/ns, the same interval as the
search at 10 ps. At sf_1v98_125c the high fall case held 300 V/ns at 20 ps
and flipped there at 10 ps. The falling figures of the earlier runs at
20 ps (304.17 V/ns for both falling cases at tt, 314.764 V/ns for the low
fall case at sf_1v98_125c) lie 66 to 82 % above those at 10 ps.

The three corners took 262 to 281 s for 51 to 55 runs at 10 ps, about 5 s a
run, against 82 to 148 s for 20 to 41 runs (3.6 to 4.1 s a run) at 20 ps
with the earlier search, both with the three corners on the machine at
once. Single runs of the high rise case took about twice as long at 10 ps
as at 20 ps, and about three and a half times as long at 5 ps.

## Breakpoints after a ramp

The lone VPS edge of the fixed runs is placed by the parameter edge_ns, and
runs without it put the edge at 1000 ns, beyond their end. With the edge's
corners fixed at 20.04 and 20.16 ns in every run, the high fall run at
304 V/ns at tt (20 ps) stalled just after the end of its ramp (20.03 ns)
under the sign-off's init file, as the hold bench did with a voltage source
on VSSH. Single runs of that case reached 20.04 ns but stalled before
20.1 ns, and with those two points removed they reached 20.1, 20.2 and
20.3 ns. No source of the bench may therefore have a corner shortly after
the end of a ramp.
