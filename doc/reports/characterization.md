# First characterization of ccls_rx

This is the hand-sized receiver of design/ccls_rx.sizing.yaml measured
against every row of the specification, on the schematic, because ccls_rx
has no layout yet. It is the starting point that a sizing written by
ortolan-sizer must beat. The decision thresholds, the compensation bias and
IUP were changed afterwards at commit 91c2f9f, and doc/reports/hold.md and
doc/reports/transfer.md give the figures of that sizing.

Every figure below comes from one sign-off run (`signoff run
signoff/ccls_rx.toml`) of commit 2b741da, which ran the hold bench at the
19 corners and over 40 samples at tt, and the transfer bench at the 19
corners with vddl at 1.6 V and 1.98 V. The margin is the distance from the
worst figure to the limit, positive where the row is met.

| Row | Kind | Limit | Worst figure | Where | Margin |
|---|---|---|---|---|---|
| delay | binding | at most 2.5 ns | 0.828 ns | ss_1v60_125c, vddl 1.6 V | 1.67 ns |
| cmti_static | binding | at least 20 V/ns | 10 V/ns | sf_1v98_125c | -10 V/ns (missed) |
| cmti_static_mc | binding | at least 20 V/ns over 40 samples | 50 V/ns | tt, 25 of the 40 samples | 30 V/ns |
| cmti_dynamic | binding | at least 5 V/ns | 5 V/ns | every corner and vddl | 0 V/ns |
| iq | binding | at most 300 uA | 248 uA | fs_1v98_125c | 52 uA |
| pwm_missed | binding | 0 | 0 | every corner and vddl | met |
| cmti_static_stretch | stretch | at least 50 V/ns | 10 V/ns | sf_1v98_125c | -40 V/ns (missed) |
| delay_stretch | stretch | at most 1.5 ns | 0.828 ns | ss_1v60_125c, vddl 1.6 V | 0.67 ns |
| area_stretch | stretch | under 20000 um2 | not measured | ccls_rx has no layout | open |

The hand sizing misses one binding row, cmti_static, by 10 V/ns at a
single corner. At sf_1v98_125c a rising 20 V/ns ramp flips the latch in
both states, 0.10 ns (high) and 0.21 ns (low) after the ramp ends. Every
other corner holds 30 V/ns or more, and every flip of the run came from a
rising ramp (doc/reports/hold.md). The stretch row cmti_static_stretch is
missed at five corners: 10 V/ns at sf_1v98_125c and 30 V/ns at
ff_1v60_125c, ff_1v98_125c, sf_1v60_125c and tt_rchigh_1v60_125c.

cmti_dynamic is met with no margin. The rising-ramp cases fail the 10 V/ns
step at every corner, because the ramp ends before the one falling edge
inside it can assert SET1 or RST1, and the rising edge is cancelled on the
SET2 side (doc/reports/transfer.md). A step between 5 and 10 V/ns is not
on the ladder, so the margin inside that interval is not known.

The delay rows hold with a wide margin. The largest delay is a set burst at
the slow corner at 125 C with VCC at 1.6 V, and reset bursts are faster
than set bursts at every corner. The slowest burst after a ramp, a reset
burst at the end of a rising 20 V/ns ramp, took 1.887 ns at the same corner
and is within the delay limit too, although the delay row does not judge
it.

## Not covered by this run

- Mismatch ran at tt only, as the sign-off runs samples at its typical
  corner. The hot corners, where cmti_static is weakest, were not run over
  samples here.
- Both specification faults were run, and neither can be caught while
  cmti_static fails on the schematic.
- No figure was taken on an extracted netlist of the whole receiver, and
  area_stretch has no figure.
