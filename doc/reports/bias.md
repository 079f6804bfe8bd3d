# Bias generator and power-on reset

The bias generator (cell bias) gives the gate voltages NB and PB of the unit
current sources of the floating domain, and the power-on reset (cell por)
holds the latch in reset until the bias runs. Both cells contain only kit
devices and sit between VDDH and VSSH.

## Bias generator

| Port | Kind | Description |
|---|---|---|
| VDDH | supply | floating supply |
| VSSH | ground | floating ground |
| NB | output | gate of the diode-connected unit nfet_01v8 |
| PB | output | gate of the diode-connected unit pfet_01v8_lvt |

The core is a constant-gm (beta-multiplier) reference. The unit nfet diode
MNB is fed by the unit pfet MPM, which mirrors the unit pfet diode MPB. MPB
is fed by MNK, eight unit nfets in parallel whose common source returns to
VSSH through RB, a res_high_po_0p35 of 26.5 um. The diodes and the unit
mirrors take their sizes from the currents section of the sizing file, so
they match every unit source that NB and PB drive, and the length of RB sets
the unit current to 5 uA at tt, 1.8 V, 27 C. MNK has eight units rather than
four because ngspice refuses the kit's model bin for four to seven fingers of
1 um at a length of 1 um. The current follows the temperature coefficients
of the poly resistor and of the mobility, and it rises with VDDH because MPM
and MNK see drain voltages that differ from those of the diodes.

The start-up circuit is a latch of two nodes. F is pulled up by MSW, a long
pfet_01v8_lvt whose gate is E, and pulled down by MSN, a unit nfet on NB. E
is F inverted by MSIP and MSIN. While F is high, MSJ pulls PB towards VSSH
and turns the pfets of the core on. Once MSN sinks more than MSW supplies,
F falls, E rises and MSW turns off, so the latch holds its state with no
current and MSJ is off. At power-up NB is at VSSH, so F has no pull-down and
the latch always starts with MSJ on, whatever the rate of rise. MCF and MCE
hold F and E in that state while a fast rise couples them towards the
rails. Note that the start-up does not act again if the reference stops
while VDDH stays up.

NB is decoupled to VSSH by MCN (nfet_01v8, 20 um by 10 um) and PB to VDDH
by MCP (pfet_01v8_lvt, 10 um by 10 um), so that an edge on the drains of the
unit sources does not move the gates of the other sources. NB has the
larger capacitor because the same step moves it more (nb_kick_mv against
pb_kick_mv in the results).

## Power-on reset

| Port | Kind | Description |
|---|---|---|
| NB | input | gate bias of the NMOS unit sources |
| VDDH | supply | floating supply |
| VSSH | ground | floating ground |
| POR | output | high while VDDH rises and until the bias runs, then low |

A unit nfet MRN on NB draws the unit current through the switch MRE from the
pfet diode MRP. MTP, a pfet_01v8_lvt of 0.42 um by 4 um, copies a small part
of it into the timing node T, which MCT (nfet_01v8, 12 um by 10 um) loads.
T drives three inverters in a row, and the last one drives POR. The first
inverter (MI1P strong, MI1N weak) switches above mid-supply. When T crosses
it, node A falls, the keeper MKP pulls T to VDDH and MRE cuts off the
reference branch, so the cell draws only leakage at rest.

T charges only from the bias current, so POR cannot fall before the bias
runs, and it falls later when the current is low. Because the threshold of
the first inverter rises with VDDH, T must keep up with the rise, which
stretches the delay in a slow rise until about the end of the rise. This
matters because the unit current follows VDDH and reaches 90 % of its final
value only at about 80 % of a 10 us rise. The devices that set the power-up
state of the inverters (MI1P, MI2N, MI3P) are low-threshold devices, so POR
follows VDDH from the lowest supply at which the chain conducts. POR does not
rise again on a dip of VDDH that leaves the keeper on.

## Testbench

The testbench (xschem/bias_tb.sch) connects bias and por and loads NB with
20 unit nfets and PB with 20 unit pfets. The drains of the loads are held at
VDDH/2. One run raises VDDH from VSSH in 100 ns (fast) and runs to 15 us,
and a second run in the same ngspice process raises it in 10 us (slow) and
runs to 25 us.

| Figure | Definition |
|---|---|
| vdd_v | VDDH at rest |
| unit_n_ua, unit_p_ua | current of one load unit of each polarity at rest |
| bias_iq_ua | VDDH current of bias and por at rest, without the loads |
| por_iq_ua | VDDH current of por alone at rest |
| startup_f_pct, startup_e_pct | F and E of the start-up latch at rest, in percent of VDDH (F low and E high keep MSW and MSJ off) |
| por_rest_v | POR at rest |
| nb_kick_mv, pb_kick_mv | largest excursion of NB and PB while all load drains step from VDDH/2 to VSSH in 0.1 ns and back 1 us later |
| bias_settle_fast_ns, bias_settle_slow_ns | later of the two load units' last crossing of 90 % of its final current |
| por_assert_fast_v, por_assert_slow_v | VDDH at which POR first follows it to 90 % |
| por_fall_fast_ns, por_fall_slow_ns | first fall of POR below VDDH/2 after that |
| por_margin_fast_ns, por_margin_slow_ns | POR fall less bias settle, positive when POR falls after the bias is up |

Rest is 12 us into the fast run, just before the load drains are stepped.
The final current of the slow run is taken at 24 us. A POR that never falls
and a bias that never settles leave their figures unprinted, which fails the
run.

## Results

Every figure in this section comes from `python3 -m tests.bias_corners` at
commit f17db10, after `make build/netlist/bias_tb.spice`. It runs the
testbench at the 19 corners of the limits file, one ngspice process for each
corner and two at a time. The tt_rchigh and tt_rclow corners use the hh and
ll sections of the model library. The definitions were those of that
commit: the start-up figure was the sum of the currents in MSW, MSIP and
MSJ (startup_ua), and POR's fall was taken once VDDH had passed 0.6 V. Both
changed when the bench became a sign-off bench of the extracted cells, and
doc/reports/layout.md gives its figures at every corner.

| Corner | unit_n_ua | unit_p_ua | bias_iq_ua | bias_settle_fast_ns | por_fall_fast_ns | por_margin_fast_ns | bias_settle_slow_ns | por_fall_slow_ns | por_margin_slow_ns |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt | 5.09 | 5.00 | 9.93 | 154 | 4373 | 4220 | 8057 | 10290 | 2233 |
| ss_1v60_m40c | 4.55 | 4.59 | 9.19 | 168 | 3786 | 3619 | 8342 | 10510 | 2169 |
| ss_1v60_125c | 5.98 | 6.00 | 11.90 | 220 | 4179 | 3959 | 8328 | 10580 | 2247 |
| ss_1v98_m40c | 5.08 | 4.94 | 9.89 | 134 | 4597 | 4463 | 8206 | 10660 | 2455 |
| ss_1v98_125c | 6.54 | 6.39 | 12.67 | 168 | 4887 | 4719 | 7888 | 10580 | 2692 |
| ff_1v60_m40c | 3.94 | 3.92 | 7.79 | 146 | 3892 | 3746 | 8252 | 10140 | 1893 |
| ff_1v60_125c | 5.23 | 5.17 | 10.16 | 179 | 3982 | 3804 | 8092 | 9653 | 1561 |
| ff_1v98_m40c | 4.40 | 4.22 | 8.38 | 120 | 4748 | 4628 | 8207 | 10420 | 2213 |
| ff_1v98_125c | 5.69 | 5.49 | 10.77 | 143 | 4630 | 4487 | 7780 | 9624 | 1844 |
| sf_1v60_m40c | 3.81 | 3.78 | 7.61 | 145 | 3681 | 3536 | 8397 | 10380 | 1985 |
| sf_1v60_125c | 5.04 | 4.97 | 9.92 | 186 | 4084 | 3898 | 8141 | 10080 | 1944 |
| sf_1v98_m40c | 4.30 | 4.11 | 8.28 | 120 | 4646 | 4526 | 8379 | 10740 | 2362 |
| sf_1v98_125c | 5.53 | 5.32 | 10.59 | 149 | 4879 | 4730 | 7937 | 10300 | 2358 |
| fs_1v60_m40c | 4.66 | 4.71 | 9.30 | 172 | 3905 | 3733 | 8268 | 10450 | 2177 |
| fs_1v60_125c | 6.26 | 6.30 | 12.32 | 208 | 3913 | 3705 | 8367 | 10180 | 1818 |
| fs_1v98_m40c | 5.15 | 5.03 | 9.93 | 134 | 4660 | 4526 | 8040 | 10500 | 2460 |
| fs_1v98_125c | 6.81 | 6.67 | 13.04 | 159 | 4448 | 4290 | 7778 | 9949 | 2171 |
| tt_rchigh_1v60_125c | 4.60 | 4.56 | 9.00 | 193 | 4754 | 4561 | 8096 | 10770 | 2673 |
| tt_rclow_1v98_m40c | 5.85 | 5.69 | 11.35 | 126 | 3794 | 3668 | 8151 | 9659 | 1508 |

The unit current spans 3.81 uA (sf_1v60_m40c) to 6.81 uA (fs_1v98_125c) in
the nfet unit and 3.78 uA to 6.67 uA at the same corners in the pfet unit,
which is 0.75 to 1.34 times its value at tt. Between 1.6 and 1.98 V at the
same process and temperature it rises by 9 to 13 %. The largest current of
both cells is 13.04 uA (fs_1v98_125c), of which por draws at most 0.124 uA.
The start-up circuit carries at most 0.0004 uA at rest and POR rests below
0.2 mV at every corner. NB moves by at most 12.8 mV and PB by at most
2.9 mV under the load step. The least POR margin is 3536 ns for the fast
rise (sf_1v60_m40c) and 1508 ns for the slow rise (tt_rclow_1v98_m40c). POR
falls 3.7 to 4.9 us after the start of a fast rise.

The measurement lines have their own tests in tests/test_bias.py, which run
the testbench at tt.

## Not run

No mismatch samples, no layout and no extraction were run, and the
testbench loads the bias with unit devices rather than with the receiver.
Rises other than 100 ns and 10 us, dips of VDDH, a restart with VDDH
already up and power-up while VSW ramps were not simulated, and no run
compares the load step with and without the decoupling capacitors.
