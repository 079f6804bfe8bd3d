Design review
=============

This table keeps every failing case found in reviews of the ccls_rx plan,
with the fix that the design carries and the test or run that covers it.
Where that test is not built yet, the column names the bench or the part
that will add it, and the case stays open in signoff/pending under
``ortolan:review:<id>``.

R1 to R11 and S1 to S4 come from the review of the first plan, whose runs
used the one-path probe of the plan with ideal bias references. C1 and C2
come from a second reading of the plan, in which nothing was simulated. X1
to X5 come from the review of a changed plan that moved the compensation
injection to the top-plate node X. Its runs used the hand-sized rx_path
netlist, a stand-in compensation stage made of the rx_path input stage
scaled by m with copies into X, ideal 5 uA bias references and no junction
capacitance.

Findings of the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At 50 fF the charge parked on X and on the mirror input makes a
       capacitor edge no larger than the lag glitch of a 20 V/ns ramp
       (tt, 27 C, 1.6 V, k = 0.5: ramp peak 0.741 V against edge peak
       0.750 V), for every k from 0.25 to 0.7.
     - blocks delay and every CMTI row
     - CSET = CRST = 100 fF (two 4.8 um units of about 49.7 fF each).
       The decision-charge budget counts the parked charge.
     - the margin model against the trip-slew bench at tt, sf_1v98_125c
       and ss_1v60_m40c: the SET1 glitch of a rising 20 V/ns ramp and every
       edge excursion within 30 % (doc/reports/margins.md); the probe
       itself is not modelled, the whole schematic is
   * - R2
     - The lag is a large-signal effect. A 1 mA step into the compensation
       stage settles in 50 to 85 ps for every width and standing current
       tried, and cutting its gm by 4.5 moves the glitch by 5 %.
     - blocks cmti_static and cmti_static_mc
     - CCM = m CSET with m = 2 and copies of (1 + e)/m = 0.5, which raises
       the current density of the compensation diode. The lag charge will
       be calibrated on the probe in the sizer.
     - xschem/lag_tb.sch at every corner: at most 41 fC passes M1 and 37 fC
       passes M5 during the catch-up, and DET stays low
       (doc/reports/compensation.md); the hold bench at 20 V/ns
   * - R3
     - A copy drained into the PMOS mirror input sees only about 0.32 V at
       fs 125 C and falls into triode, so a 20 V/ns ramp peaks the set
       node at 1.52 V.
     - blocks cmti_static
     - The copies inject at A1 and A2 (injection at X fails X1). The
       compensation stage holds the drain of each diode device at the A1
       or A2 level through a cascode biased from a replica of M1 or M5, so a
       copy in triode still copies its diode, and it overcompensates
       slightly, so M1 and M5 turn off during a ramp. The PMOS copies run
       in triode at 12 corners, and their gate drives XCM to 0.71 V below
       VSSH at 20 V/ns.
     - xschem/copy_tb.sch at every corner: M1 and M5 stay below their rest
       current at 20 V/ns, and at most 22.4 uA is left at 50 V/ns
       (doc/reports/compensation.md)
   * - R4
     - A 1.2 copy blinds a path after a falling 20 V/ns ramp: 1.55 ns later
       an edge moves SET2 by 0.35 V instead of 0.90 V, and the path needs
       7.5 ns to recover.
     - degrades cmti_dynamic, delay and pwm_missed
     - Nominal compensation (e = 0). M1 and M5 carry the followers'
       quiescent current (17.6 uA at tt, 1.8 V) as standing current, and
       the replica bias nodes are decoupled.
     - the recovery cases of the transfer bench (bursts 0, 1.5, 3.5 and
       7.5 ns after 5 and 20 V/ns ramps of both polarities) and its PWM
       pattern with VSW following OUT, at every corner and both values of
       vddl: every case delivered, the slowest in 0.869 ns at ss_1v60_125c
       (1.887 ns before the compensation copies were made to lead by
       less), and no edge lost (doc/reports/transfer.md)
   * - R5
     - With the first edge mid-ramp at sf -40 C, 1.6 V, 5 V/ns, the edges
       inside a rising ramp are cancelled and only the third edge trips,
       at 2.5 ns.
     - blocks cmti_dynamic
     - Pulses of 0.625 ns high and low, so four edges fall inside 2.5 ns.
     - cmti_dynamic of the transfer bench, 5 V/ns at sf_1v60_m40c and at
       every other corner, with a note that gives the extreme of SET1 or
       SET2 on each edge of the first step's four cases
       (doc/reports/transfer.md)
   * - R6
     - The first dynamic bench passed a receiver that is blind while VSW
       moves, because a later edge after the ramp could deliver the set.
     - blocks cmti_dynamic
     - The burst starts 0.1 ns into the ramp, the SET or RESET net must be
       asserted by an edge wholly inside the ramp, and a ramp too short to
       hold an edge counts as failed.
     - tests/test_transfer.py applies tests/faults/gate_while_moving.patch,
       which holds SET and RESET low while VSW moves, and the transfer
       bench at tt then gives 0 V/ns against 5 V/ns without it; the tests
       of the bench's measurement cover an assertion just after the ramp
       and an edge that ends just after it
   * - R7
     - Halving the hold source divides the trip slew by about 2.2, so a
       design at the 50 V/ns stretch keeps about 23 V/ns and the IUP
       half-width fault cannot fail cmti_static.
     - blocks sign-off if the stretch is met
     - Nominal compensation and IUP and IDWN at the least current that
       meets the binding rows with a margin of 1.3 to 2. No fix keeps the
       design whole and catches the fault at the stretch, so an uncaught
       fault stays pending with its figure.
     - the two [[fault]] entries of the sign-off (tests/faults/): with IUP
       at 20 uA, the least current that holds the falling ramps, IUP at
       half width gives 0 V/ns at every 125 C corner and CCM open 0 V/ns
       at every corner, so both fail cmti_static (doc/reports/hold.md); the
       margin model predicts 0 V/ns with CCM open and 121 V/ns with IUP at
       half width at tt, against 24 V/ns in the trip-slew bench, so the
       half-IUP prediction is open (ortolan:review:R7)
   * - R8
     - With CCM open the hold bench trips at its first step, where no
       figure was defined, and a measure that finds nothing voids the run.
     - blocks the CCM fault
     - The hold bench prints 0 when the first step fails and 200 with a
       note when no step fails.
     - tests/test_hold.py (both ends of the ladder on synthetic waveforms
       and on a stand-in receiver); the hold bench printed 0 at every
       125 C corner in the sign-off run on the schematic
   * - R9
     - About 135 ngspice processes and 45800 simulated ns do not fit in
       60 minutes on 2 cores.
     - breaks the 60-minute CI
     - The hold bench presets once per latch state and alternates ramp
       polarity, and the dynamic ladder is one waveform that stops at its
       first failure.
     - the run times of every bench at tt and of the whole sign-off run
       on eight and on two cores, with the receiver's rows on its own
       extraction (doc/reports/timing.md)
   * - R10
     - With VDDH rising and no burst, SET and RESET are asserted together
       and the NOR latch resolves by mismatch.
     - degrades the safe state (OUT low)
     - A power-on reset holds RESET and masks SET until VDDH and the bias
       are up (xschem/por.sch, xschem/latch.sch).
     - xschem/powerup_tb.sch (VDDH ramps of 100 ns and 10 us with VSW at 0
       and 9 V) at tt, where OUT peaks at 25.4 % of the supply
       (doc/reports/hold.md); xschem/bias_tb.sch at every corner for the
       POR margin (doc/reports/bias.md); open at the other corners and
       over samples
   * - R11
     - An inverter on SET1, which rests low, asserts SET at rest, so the
       latch sees S = R = 1 and never sets.
     - blocks every row
     - A low-threshold buffer on SET1 and a high-threshold inverter on
       SET2, OR-ed into DET, which rests low.
     - tests/test_rx_path_op.py: operating point of both paths at tt (SET
       and RESET low at rest) and one set burst at tt (SET asserted,
       RESET low). The rest testbench (xschem/rest_tb.sch) holds DET,
       SET1 and SET2 at rest on the extracted rx_path at every corner as
       the own sign-off rows rest_det, rest_set1 and rest_set2

Suspected in the first review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - X rose 0.37 V above VDDH at 20 V/ns and 1.27 V at 50 V/ns (ff 125 C,
       1.98 V), forward-biasing the source junction of the pfet follower.
       The parasitic PNP is in neither the models nor the extraction.
     - may degrade cmti_static
     - None yet. The hold bench prints the largest excursion of XSET, XRST
       and XCM beyond the rails (x_excursion_v): up to 1.27 V in the
       sign-off run on the schematic (doc/reports/hold.md).
     - hold bench figure; the junction itself is open
   * - S2
     - A constant-gm bias with a poly resistor spreads IUP and IDWN by 0.77
       to 1.40 over the corners while the signal and ICM do not follow.
     - degrades every CMTI row
     - The bias generator is drawn (xschem/bias.sch). Its unit current
       spreads from 0.75 to 1.34 times the tt value over the corners
       (doc/reports/bias.md). The margin model solves the bias core with
       each corner's resistor.
     - xschem/bias_tb.sch at every corner; the margin model's iq within
       10 % of the hold bench at tt, sf_1v98_125c and ss_1v60_m40c
       (doc/reports/margins.md)
   * - S3
     - The probe's input stages ran 36 to 41 uA each against 5 uA budgeted.
     - degrades iq
     - The replica sets the follower current (17.6 uA at tt, 1.8 V).
     - iq of the hold bench at every corner on the extracted receiver
       (216.6 uA at fs_1v98_125c, doc/reports/extracted.md)
   * - S4
     - At 50 V/ns and the high capacitor corner ICM reaches 3.0 mA, where
       Vsg is already 1.30 V at sf -40 C and 1.6 V.
     - may limit cmti_static_stretch
     - None yet (see R3).
     - open: copy-saturation run

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - No bench raises VDDH from zero, so the start-up of the constant-gm
       bias and the power-on reset are never tested, and an operating
       point can find the working bias state even if the start-up circuit
       does nothing.
     - may leave OUT high at power-up or lose every burst
     - The PWM runs of the transfer bench start from VDDH = VSSH with no
       preset, with a fast and a slow supply rise, and OUT high before the
       first set burst counts as a missed edge.
     - open: transfer bench (not built yet)
   * - C2
     - Top-plate routes of equal length give each net the same stray
       capacitance to the low side, but the CCM current is divided by m,
       so its stray is divided too and the copy falls short of the set
       path's stray current (3 fF of 100 fF leaves 60 uA in M1 at
       20 V/ns).
     - degrades cmti_static after extraction
     - Every capacitor unit has the same local top-plate connection, so the
       stray of each top-plate net scales with its unit count. The routes
       from the array to the receiver belong to the ccls_rx layout.
     - the balance testbench (xschem/balance_tb.sch), run by the sign-off
       as the own rows ccm_balance_set and ccm_balance_rst on the
       extracted cap_array at every corner, and tests/test_balance.py; open
       for the ccls_rx routes

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - With the copies at X, a copy that outlasts the ramp passes the
       opposite follower into the other mirror. An ideal copy decaying with
       50 ps after a 20 V/ns ramp asserts DET in both paths (SET2 falls to
       0.63 V), and the stand-in stage at 5 V/ns asserts both DETs 0.4 ns
       after the rising ramp, where injection at the mirror inputs left
       SET2 at 1.79 V.
     - blocks pwm_missed and cmti_static
     - The copies inject at the mirror inputs A1 and A2, where the mirror
       diode turns off under a tail. rx_path has A1 and A2 as ports.
     - the hold bench at every corner, where no latch flipped after a
       falling ramp, and the PWM pattern with VSW following OUT and the
       recovery cases of the transfer bench, where no edge was lost and
       every case was delivered (doc/reports/transfer.md)
   * - X2
     - A copy drained into a node far from its diode's drain voltage
       copies 0.46 to 0.64 of its diode during 5 to 50 V/ns ramps instead
       of 0.5, and 1.59 at rest (ff 125 C, 1.98 V, copy at 0.8 V). The
       residual that trips DET allows only 2 to 4 % at 20 V/ns.
     - blocks cmti_static and cmti_static_mc
     - The cascodes of the compensation stage hold each diode device at
       the drain voltage of its copies.
     - xschem/copy_tb.sch at every corner (doc/reports/compensation.md)
   * - X3
     - At ff 125 C, 1.98 V the stand-in copies carry 82.6 uA and 32.9 uA at
       rest instead of 30.9 uA, and the two paths with the stand-in stage
       draw 403 uA without bias, latch or power-on reset.
     - blocks iq
     - The copies take 16 to 51 % of the rest current of M1 and M5, and
       comp_input draws about 57 uA of its own at ff_1v98_125c. The whole
       receiver meets iq on the schematic (248 uA at fs_1v98_125c).
     - hold bench iq on the schematic (doc/reports/hold.md) and on the
       extracted receiver (doc/reports/extracted.md)
   * - X4
     - A compensation stage of the same kind as the path's input stage
       lags its path, because its diode node carries gate width 80 plus
       two 40 um copies for 2 ICM against 55 um for ICM in the path. At
       10 V/ns, tt, a rising ramp lifts SET1 to 1.24 to 1.29 V and asserts
       DET with either injection point.
     - blocks cmti_static
     - The compensation diode node carries 21 um2 of gate for each ICM
       against 27.5 um2 on A1 (9 against 9.6 on the NMOS side).
     - xschem/lag_tb.sch at every corner: catch-up charge at most 41 fC
       (doc/reports/compensation.md)
   * - X5
     - At the fast hot corners M1 runs below threshold with about 0.13 V
       across it, and a 0.35 um M2 at 1.3 V copies far more than k: I(M2)
       36.5 uA against IDWN 40 uA at ff 125 C, 1.98 V. The rest testbench
       of this project then found DET asserted at rest at ff_1v98_125c
       (SET1 at 33 % of the supply).
     - blocks every row at the fast hot corners
     - M1 and M2 are 0.5 um long, which leaves SET1 below 5 % of the
       supply at rest at every corner on the extracted rx_path. The
       tolerated residual still depends on the drain-voltage mismatch,
       which the sizing study must budget.
     - rest testbench rows rest_det, rest_set1 and rest_set2 at every
       corner; the margin model's quasi-static residual at each slew, with
       the copies at their own drain voltages, and its 3-sigma trip slews
       (doc/reports/margins.md, whose 3-sigma figures lie far below the
       sign-off's 40 samples)

Findings from measurements of the first schematic
--------------------------------------------------

These came from runs of the hold bench on the whole schematic of commit
466f310 with more nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The decision thresholds sit inside the ramp glitch. At sf_1v98_125c
       the start of a rising ramp lifts SET1 of both paths to 41 to 49 %
       of the supply at 10 to 30 V/ns, the SET1 buffer's low threshold
       trips, SET and RESET assert together and the latch race decides: a
       rising 20 V/ns ramp flips the latch (cmti_static 10 V/ns).
     - blocks cmti_static and cmti_static_mc
     - The SET1 buffer's first gate is skewed to a high threshold (MB1P
       4/0.15 um over MB1N 0.42/0.15 um) and the SET2 inverter to a low
       one (MIN 1.5/0.15 um over MIP 0.84/0.15 um). The compensation
       copies lead M1 by less (MPB 0.42 um), which the high threshold
       allows.
     - the hold bench at the 19 corners: least 75 V/ns, every flip at 75
       V/ns or faster, and its decision-node figures
       (doc/reports/hold.md)
   * - M2
     - Mismatch is judged only at tt, but the hot corners fail it: with
       the sign-off's seeds 32 of 40 samples at sf_1v98_125c fell below
       20 V/ns.
     - blocks cmti_static_mc as the specification states it
     - 40 fixed-seed samples at sf_1v98_125c as the own row
       cmti_static_mc_hot
     - own row cmti_static_mc_hot, least 50 V/ns on the schematic
       (doc/reports/hold.md); the worst-case search over corner and sample
       is open with the sizer

Review of the changed thresholds
--------------------------------

A reviewer who had no part in M1 ran the hold decks with trial sizes
skewed by weak long devices, and each case was rerun with the old sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - A threshold made by a weak long device slows the detecting edge: at
       tt a set burst 0.1 ns into a falling 5 V/ns ramp set OUT after
       2.53 ns, and after 3.95 to 4.18 ns at ss_1v60_125c and
       fs_1v60_125c.
     - blocks cmti_dynamic
     - Both first gates are skewed by the ratio of two 0.15 um devices.
       The SET2 inverter drives only the near-minimum OR gate. The SET1
       buffer's second inverter keeps 2 um and 1 um devices, because with
       minimum devices one sample at sf_1v98_125c flipped at 10 V/ns
       (doc/reports/hold.md).
     - cmti_dynamic of the transfer bench at every corner and vddl, 5 V/ns
       (doc/reports/transfer.md)
   * - T2
     - At ss_1v60_125c with VSW at rest a 79 % SET1 edge made only a
       0.16 ns SET pulse, and delay rose to 2.96 ns.
     - blocks delay
     - as T1
     - delay of the transfer bench, 0.823 ns at ss_1v60_125c and 0.839 ns
       at worst (ss_1v60_m40c)
   * - T3
     - Each ramp polarity leaves one detector: in a rising 5 V/ns ramp at
       ss_1v60_125c the rising edges are cancelled and the falling ones
       absorbed, and OUT switched 5.49 ns after the first edge.
     - blocks cmti_dynamic
     - The copies lead M1 by less (MPB 0.42 um), so A1 is not held near
       VDDH during a rising ramp and a falling edge inside it reaches
       SET1.
     - the dynamic ladder of the transfer bench, whose rule asks for SET or
       RESET asserted inside the ramp by an edge inside it: 5 V/ns at every
       corner and vddl
   * - T4
     - Amplitude alone does not decide: a 59 % glitch held the latch while
       a 79 % edge failed to set it.
     - lets an amplitude margin pass designs that fail
     - The rule is a pulse test, measured by the benches: the hold bench's
       decision-node figures and the transfer bench's count of edges that
       each detector turned into a pulse.
     - the own rows rest_edges_set1 and rest_edges_set2; the margin model
       runs the pulse through the gates and the latch, and whether a single
       edge sets the latch agrees with the transfer bench at the three
       corners compared (doc/reports/margins.md)
   * - T5
     - The rising-edge detector was lost at rest at sf_1v60_m40c,
       ss_1v60_m40c and ss_1v60_125c.
     - degrades delay and halves the redundancy
     - as T1
     - own rows rest_edges_set1 and rest_edges_set2 at every corner and
       vddl: the SET2 side turned 4 of 4 rising edges into a pulse
       everywhere, the SET1 side at least 3 of 4 falling edges

Found while fixing the thresholds
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - Under the sign-off's ngspice init file the hold transient stalled at
       the breakpoint that ends a fast falling ramp (100 V/ns at
       sf_1v98_125c and fs_1v98_125c), with time fixed and every node
       settled, until the bench timed out. Simulator options did not cure
       it.
     - voids hold runs and costs a time-out each in CI
     - VSSH of the hold bench is a behavioural source with a pwl function
       of time, which gives the simulator no breakpoint. Its figures match
       the voltage source's at five of six corners compared, and differ
       at 150 V/ns at the sixth.
     - every hold run of the sign-off run of commit 91c2f9f finished
       (doc/reports/hold.md)
   * - H2
     - IDWN has a narrow window: at 30 uA a rising 10 V/ns ramp flips the
       latch at the sf corners at 125 C, and at 45 uA the SET1 side no
       longer turns an edge at rest into a pulse at four corners at 125 C
       with VCC at 1.6 V.
     - may leave no margin after extraction
     - None yet. IDWN is 40 uA, inside the window, and the sizer must model
       both ends.
     - the hold and transfer benches at every corner; open with the sizer
   * - H3
     - The own rows rest_edges_set1, rest_edges_set2 and
       cmti_static_mc_hot belong to ccls_rx, which has no layout, so the
       sign-off fails them until it is drawn, and the locked pending list
       holds no row for them.
     - fails the sign-off although the rows are met on the schematic
     - They stand in signoff/pending as tool: rows with their figures on
       the schematic.
     - the sign-off's schematic items of the three rows

Suspected in the review of the changed plan: with a 2 by 4 core every
capacitor unit lies on the edge of the core, so CSET and CRST may not see
the same share of the dummy edge as CCM. The balance testbench measures
exactly this ratio on the extracted array and reads 0.12 % for CSET and
0.07 % for CRST at every corner.

Findings of the margin model
----------------------------

These came from the device tables, the trip-slew bench and the comparison
of the margin model with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - In the trip-slew bench a 20 ps largest step read the rising trip
       slews 5 to 10 % and the falling ones 66 to 82 % above 10 ps and
       5 ps runs; the hold bench runs at the same 20 ps.
     - overstates static CMTI above the stretch row
     - The trip-slew bench runs at 10 ps. The hold bench is kept at 20 ps,
       because 10 ps doubles its run time; its least figure lies far above
       the binding row.
     - doc/reports/tripslew.md; open (ortolan:review:N1)
   * - N2
     - The project's own ngspice runs (tests/spice.py) ran without
       ngbehavior=hsa, which the sign-off sets. Without it a kit device of
       several fingers is wrong: an nfet_01v8 of eight 0.42 um fingers had
       a threshold of 1.18 V against 0.78 V.
     - the tests of netlists with devices of several fingers simulated
       other devices than the sign-off does
     - tests/spice.py writes an init file with hsa into every run folder;
       the bias, balance, compensation, latch, rest and rx_path tests pass
       with it.
     - make test; the eight-finger table check of tests/test_tables.py
   * - N3
     - Device tables of one finger miss the kit's corner shifts, which
       follow the whole width: at fs, 125 C an nfet of eight fingers has a
       threshold 67 mV below one finger.
     - skews every model figure away from tt
     - The tables hold each device at its own width and fingers.
     - tests/test_tables.py, eight-finger nfet against a direct operating
       point
   * - N4
     - The margin model holds falling ramps up to 400 V/ns where the bench
       flips at 167 to 216 V/ns, and reads the delay 29 to 33 % short.
     - the model cannot yet size IUP or the delay
     - None yet; the falling side sits at the SET2 inverter's threshold,
       and the cause was not found.
     - doc/reports/margins.md; open (ortolan:margins)
   * - N5
     - Integrating capacitance times the voltage step loaded SET2 with the
       27 fF triode drain capacitance of IUP, which falls to 1 fF within
       0.25 V: a 200 uA, 20 ps step moved SET2 by 0.150 V in the model and
       0.251 V in ngspice, and the falling glitch came out a third short.
     - misplaces every decision-node excursion
     - The model integrates the BSIM4 charges, tabulated in 0.05 V steps of
       vds; the same step then moves SET2 by 0.259 V.
     - doc/reports/margins.md; the glitches of both polarities within 26 %
       of the trip-slew bench at three corners
   * - N6
     - The first sizing that ortolan size chose for the specification's
       own target (k 0.25, IDWN 20 uA, IUP 15 uA, mirrors at half width,
       MB1P 4 um) held every nominal corner of the hold bench on the
       schematic, but cmti_static_mc_hot fell to 0 V/ns in 10 of 40
       samples at sf_1v98_125c: the low state flipped in the first rising
       ramp of 10 V/ns. The screen's three-sigma residual had it at
       159 V/ns there.
     - a generated sizing loses a row that the hand sizing holds
     - The transient check draws eight mismatch samples (a threshold
       shift of every transistor by the kit's spread, the same die at every
       corner and for every candidate) at the corners at the top of both
       spans and runs them in a 10 V/ns ramp. That sizing then fails the
       check, and the sizing chosen now holds 75 V/ns in all 40 samples at
       sf_1v98_125c.
     - sign-off on the schematic of the chosen sizing (cmti_static_mc_hot
       75 V/ns); tests/test_search.py, the sample cases
   * - N7
     - The second sizing chosen (as N6 with MB1P 6 um) missed cmti_dynamic
       at ff_1v98_125c and fs_1v98_125c with VCC 1.6 V: the falling edge
       of a set burst inside a 5 V/ns rising ramp lifted SET1 to 1.31 V,
       only just past the buffer's threshold, where the check's transient
       gave D1 a pulse of 0.27 and 0.29 ns.
     - the check's transient makes an edge stronger than the transfer
       bench does (review N4, the delay 30 % short)
     - An edge must hold its detector's output above half the supply for
       0.35 ns, between the 0.29 ns that missed and the 0.32 ns of the
       corners that held, and the hand sizing's least of 0.38 ns. The
       in-ramp edges sit where the transfer bench puts them.
     - sign-off on the schematic of the chosen sizing (cmti_dynamic 5 V/ns
       at every corner and VCC)
   * - N8
     - The search skips a candidate that is no easier than one that failed
       a case of the transient check on every axis that helps that case,
       taking each such axis to act in one direction (IDWN, the SET1
       pull-up and a smaller k help against a rising ramp, and the reverse
       helps an edge), and runs the cases that failed earlier candidates
       first.
     - a candidate that breaks the assumed direction is never checked
     - None; the directions follow the decision-node current balance and
       were not tested axis by axis.
     - tests/test_search.py, the dominance cases; tests/test_size.py, the
       walk
   * - N9
     - With the margin of 1.3 on every row, no candidate of the grid holds
       iq: the least iq that passes the transient check is 236 uA in the
       model at fs_1v98_125c, and 300 / 1.3 is 231 uA.
     - the specification's own target has no sizing
     - The target holds iq by its own iq_margin, 1.05 in specs/ccls_rx.yaml,
       because iq comes from operating points and the model gives it within
       5 % of the hold bench (258.5 against 248 uA for the hand sizing,
       236 against 226 uA for the chosen one).
     - sign-off on the schematic of the chosen sizing (iq 226 uA)
   * - N10
     - The check's transient fails the nominal receiver in a 10 V/ns ramp
       at sf_1v98_125c for MB1P 4 um, where the hold bench holds 75 V/ns;
       every mismatch sample there fails with it.
     - the search rejects some sizings that would hold
     - None; the check errs on the safe side here.
     - python3 -m ortolan size, check of that candidate's samples
   * - N11
     - In the chosen sizing the SET1 and SET2 sides turn only one edge of a
       burst at rest into a pulse at ff_1v60_m40c with VCC 1.6 V, where the
       hand sizing turned three and four.
     - the redundancy of the burst is lost at that corner, though the own
       rows (at least one edge) hold
     - None; the search does not predict the rest-edge count.
     - sign-off on the schematic of the chosen sizing (rest_edges_set1 and
       rest_edges_set2)
   * - N12
     - No candidate of the grid holds the second target (200 fF, 30 V/ns)
       by 1.3 in the search. Those that pass the transient check reach a
       quasi-static slew of only 1.27 times 30 V/ns in the screen, where the
       compensation input stage, taken from the base file, runs out of
       headroom carrying m C S at twice the capacitance; the best found
       misses an edge inside a rising ramp at fs_1v98_125c in the check.
       The benches hold that sizing better than the screen says: the
       trip-slew bench flips rising ramps at 73 and 84 V/ns at tt and
       ss_1v60_m40c where the screen gives 63 and 48 V/ns, and the hold
       bench holds 50 V/ns at sf_1v98_125c.
     - the tool cannot size a larger capacitor on its own, and its screen
       is pessimistic on the headroom of the compensation stage
     - The width of the compensation input stage is an axis of the grid
       (G3). The screen's headroom bound (the compensation gate no lower
       than 0.3 V below VSSH) is still not fitted to the bench (G2).
     - make second-target and make second-target-tight, their tables in
       doc/reports/sizing.md; the earlier trip-slew run at sf_1v98_125c
       stalled in ngspice and was stopped after 36 minutes of CPU

Found while drawing the transistor cells
----------------------------------------

These came from the bias testbench run as a sign-off bench on the
extracted bias and por cells at every corner, from one ngspice operating
point of the kit's models, and from the matching check of the drawn arrays.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The kit's corner files shift a device written with nf > 1 by the
       bin of its total width, and a device drawn finger by finger by the
       bin of its finger width, which is what every extracted netlist
       gives. An nfet_01v8 of eight 1 um fingers at l = 1 um, vgs 0.8 V and
       vds 0.9 V carries 42.27 uA at tt either way, but 53.7 uA as nf = 8
       against 57.1 uA as eight devices at sf, and 51.4 against 53.3 uA at
       ff. The extracted bias unit current differs from the schematic's by
       -7.5 to +9.5 % at the process corners and by less than 0.4 % at tt.
     - the schematic sign-off, the device tables and the margin model
       misjudge every device of several fingers at the process corners;
       the sign-off on extracted netlists is not affected
     - None yet. The schematics and the device tables would have to write
       each finger as its own device (m instead of nf) to agree with the
       layout.
     - the bias bench on the extracted cells against the schematic
       (doc/reports/layout.md); open as ``ortolan:review:D1``
   * - D2
     - The bias testbench took the first fall of POR below VDDH/2 once VDDH
       had passed 0.6 V. At the -40 C corners nothing in the por chain
       conducts below about 0.85 V, and A, B and POR rest near VDDH/2 on
       their capacitive dividers, so the first fall was decided by a few
       millivolts: the extracted cell failed by 5 mV at sf_1v60_m40c
       (margin -168 ns) and at five more cold corners, where the schematic
       passed by as little.
     - por_margin_fast failed after extraction at six corners, for no
       release of the latch
     - The chain counts as awake once POR has followed VDDH to 90 %, and
       the testbench prints the VDDH at which that happens
       (por_assert_fast_v, por_assert_slow_v).
     - tests/test_bias.py, a POR resting at half the supply up to 0.85 V;
       the bias bench at every corner on the extracted cells
   * - D3
     - The bias testbench measured the start-up current through device
       current probes, which an extracted netlist renumbers, so the bench
       could not run on the extracted cells.
     - the bias and por rows could not be judged after extraction
     - The start-up latch is judged by its nodes at rest, F near VSSH and E
       near VDDH (startup_f_pct, startup_e_pct), which keeps MSW and MSJ
       off.
     - tests/test_bias.py; the bias bench at every corner on the extracted
       cells
   * - D4
     - The nfet copies MNS and MNR of comp_input hold three finger pairs
       each, so no row of whole pairs centres them on the diode MND: the
       drawn pattern leaves each 0.160 um from it, a third of the finger
       pitch (the pfet copies, seven pairs each, 0.069 um).
     - a systematic copy error under a process gradient along the row
     - None; the offset is below half a finger pitch, the check's limit. A
       two-row common-centroid array would remove it.
     - make matching
   * - D5
     - After Magic's RC extraction comp_input simulates 162 times and
       rx_path 17 times slower than its schematic (latch 6, bias 4.3, por
       1.7 times). With every piece of VDDH and VSSH merged the two run 34
       and 7.3 times slower, and with no resistor at all 10.8 and 2.9
       times, because every finger becomes a device of its own.
     - one transfer run of the whole extracted receiver would take far
       longer than its 20-minute limit and CI's budget
     - The rails are straps with tap islands and no device has a ring of
       its own. The rest is set by the finger count and by the body
       terminals in the well. The top cell's benches will need the
       reduced-rail extraction that the plan allows, shown fair against
       the full one, or fewer and wider fingers in the sizing.
     - python3 -m ortolan.cost for every cell (doc/reports/layout.md); the
       receiver's own extraction (``make pex``), whose fairness is open as
       ``ortolan:review:L1``

Review of the layout plan
-------------------------

These are the findings of the review of the layout plan (L1 to L5), which
ran its own decks on rx_path and cap_array before the top cell existed,
with what the drawn top cell does about each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Magic's RC extraction of rx_path as first drawn held 3805
       resistors against 27 transistors and simulated 66 times slower than
       its schematic. On the drawn top cell the sign-off's RC extraction
       holds 430 finger devices and 6106 resistors, 4291 of them on VDDH,
       VSSH and GND, whose wells Magic meshes at 950 ohm/sq (n-well),
       2.2 kohm/sq (deep n-well) and 4.4 kohm/sq (p-well). The hold bench
       at tt took 386 s of CPU on it, 207 s with every VDDH, VSSH and GND
       piece merged, 27 s on the capacitance-only extraction with merged
       fingers and 17 s on the schematic.
     - no run of the whole receiver's rows on the sign-off's RC
       extraction fits CI's budget
     - The receiver's benches run on the own extraction (``make pex``),
       which keeps the resistance of VDDH and VSSH, rails and wells, with
       the tub's capacitance spread over VDDH, and makes every other net
       one node. Its 8088 resistors, reduced exactly but for those under
       0.05 ohm, hold the DC drops of the unreduced network within 0.2 mV.
       A hold run takes about a minute with ngspice's KLU solver. At the
       two hot corners of cmti_high_rise_hot the sign-off's RC extraction
       gives 20 V/ns and the own one 30 to 50 V/ns, so the own extraction is
       not shown fair above the binding rows and the item stays open.
     - the drops and the comparison of doc/reports/extracted.md; open as
       ``ortolan:review:L1``
   * - L2
     - A check for "every nfet in deep n-well, rings closed" passes after
       either layout patch whenever a cell draws its own well or rings.
     - both layout faults of the specification uncaught
     - The transistor cells draw no deep n-well and no ring; the tub, the
       n-well ring, the p+ ring on VSSH and the p+ ring on GND are drawn in
       the top cell alone. cap_array keeps its own substrate ring, which
       encloses the array alone.
     - tests/test_tub.py (a ring one grid step open, an nfet one grid
       step out, a second deep n-well, a GND ring around the tub alone);
       the faults no_guard_ring and no_deep_nwell of the sign-off
   * - L3
     - Both specification faults were rebuilt with ``make netlists`` only,
       and the hold bench probed nets that the top cell did not label.
     - IUP half width and CCM open uncaught on the extracted receiver
     - Both faults build ``make netlists layouts``, which remakes every
       layout and the own extraction. The CCM patch also removes the via
       of the XCM route on the XC track. The top cell labels XSET, XRST,
       XCM, SET, RESET and the decision and detector nodes of both paths.
     - the faults group of ``signoff run`` on the extracted receiver
   * - L4
     - No row saw the top-plate routes inside ccls_rx, and 26 um of
       unshielded met4 would limit the static CMTI near 60 V/ns.
     - erodes cmti_static and cmti_static_mc
     - The routes belong to cap_array and run over a VSSH plate and
       between VSSH guards (finding K1), so the balance rows judge every
       low-side stray of the drawn routes.
     - ccm_balance_set and ccm_balance_rst on the extracted cap_array
   * - L5
     - The tub's junction to the substrate carries C dVSW/dt through VDDH,
       and each decision node's stray to the substrate carries its share
       into IDWN or IUP.
     - weakens cmti_static, cmti_static_mc and the stretch row
     - The tub's current flows only in the tub's own metal (body lines,
       n-tap lines, the tub's straps, the n-well ring and its strap to the
       port), apart from the supply, and the own extraction carries it
       through the resistance of the rails and wells. The strays are read
       by ``python3 -m ortolan.strays``. No current-density check of the
       ring, the tub's straps and the cut array at the port has been run,
       so the item stays open.
     - tests/test_strays.py; cmti_high_rise_hot; open as
       ``ortolan:review:L5``

Found while drawing the top cell
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - Magic gives a met4 wire over a met3 plate its whole fringe to the
       substrate unless a met4 neighbour ends it. With the routes over a
       VSSH plate alone, each route added 2.3 to 2.9 fF to GND whatever
       the plate's width (0.7 or 2 um beyond the wire), and XCM, with the
       same route length as XSET, got no more, so the balance moved from
       +0.10 % to -0.96 % against CSET and -1.05 % against CRST.
     - ccm_balance_set and ccm_balance_rst missed
     - Every route runs between met4 guards on VSSH, 0.4 um away and tied
       to the plate every 3 um. The routes then add 0.06 to 0.13 fF each
       and the balance is +0.08 % and -0.02 % at tt.
     - ccm_balance_set and ccm_balance_rst on the extracted cap_array
   * - K2
     - The own extraction was Magic's capacitance alone, with VDDH one
       node, so no netlist of the project carried the tub's charging
       current through the rails and wells. The sign-off's RC extraction,
       which does, flipped a high latch in a rising 20 V/ns ramp at
       ff_1v60_125c and tt_rchigh_1v60_125c, and so did the same netlist
       with the tub's capacitance spread evenly over the VDDH network.
     - cmti_static passed falsely
     - The own extraction keeps the resistance of the rails and wells
       with the tub's capacitance spread over the VDDH network (the
       circuit's mend is K5). Its DC solution at 20 V/ns puts the pfet
       bodies 0.2 to 0.37 V below the port.
     - the hold rows and cmti_high_rise_hot on the own extraction; the
       drops of doc/reports/extracted.md
   * - K3
     - The sign-off writes a probe of an inner net as the flat name of
       the extracted netlist (v(xdut.xset_set1)), and the readers of the
       hold and transfer waves refused every file whose column names were
       not the schematic's.
     - every hold and transfer row unmeasured on an extracted receiver
     - The wave reader takes either name of a probe, and nothing else.
     - tests/test_hold.py (flattened probe names)
   * - K4
     - The SPICE number reader of ortolan.cost ignored the atto prefix, so
       100a read as 100.
     - any capacitance written in aF read 1e18 times too large
     - The prefix is read.
     - tests/test_cost.py, tests/test_strays.py
   * - K5
     - The tub's current dropped comp_input's VDDH rail below the paths';
       the copies fell short.
     - cmti_static below 20 V/ns
     - Body lines and tub straps apart from the supply.
     - cmti_high_rise_hot
   * - K6
     - At 200 V/ns the tub's 0.5 A drops the pfet bodies by volts below
       their sources, and ngspice's steps collapsed at the start of that
       ramp in 5 of 118 hold runs on the own extraction.
     - a forward-biased source junction injects into the substrate at the
       highest slews
     - None yet. The hold ladder ends at 150 V/ns, above the stretch row.
       Wider body lines and more n-tap lines would lower the drop.
     - open as ``ortolan:review:K6``

Review of the top-cell plan
---------------------------

A reviewer who had no part in the top cell got the specification and the
changed plan (the top cell, the routes, the tub and the own extraction
with the measurements above), and did hand calculations only.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Every row ran on a capacitance-only extraction, on which VDDH is one
       node and the tub's current crosses no metal.
     - cmti_static, cmti_static_mc and the stretch row could pass falsely
     - The rows run on the extraction with the rails' and wells'
       resistance. Its fairness above the binding rows is open (L1).
     - every hold and transfer row of the sign-off run; open as
       ``ortolan:review:L1``
   * - P2
     - With the rails and wells resistive and the signal nets' resistance
       dropped, the full extraction gave 10 V/ns, so wire resistance
       seemed to cost a factor of seven.
     - cmti_static_stretch could pass falsely
     - The own extraction drops the signal nets' resistance and keeps that
       of the rails and wells. At ff_1v60_125c and tt_rchigh_1v60_125c it
       gives 50 and 30 V/ns where the sign-off's extraction, with every
       net's resistance, gives 20 V/ns (L1).
     - cmti_high_rise_hot; open as ``ortolan:review:L1``
   * - P3
     - The tub carries 2.3 pF times the slew: 46 mA at 20 V/ns and
       0.46 A at 200 V/ns.
     - cmti_static, cmti_dynamic and pwm_missed through body and well
       bounce
     - The tub's current flows in the tub's own metal, apart from the
       supply, and the extraction carries it through the rails and wells.
       It forward-biases the pfet bodies instead (finding K5).
     - cmti_static and cmti_high_rise_hot on the own extraction
   * - P4
     - The pfet n-wells merge with the deep n-well, so part of the tub's
       current returns through the device VDDH rails, whatever strap feeds
       the ring. The rings were 0.5 um of met1.
     - supply and body bounce
     - The pfet rows' taps sit on body lines of their own, which join the
       tub's straps and the n-well ring, and the supply rails meet that
       metal only at the port. The current-density check is open (L5).
     - tests/test_rows.py and tests/test_top_cell.py (body lines apart from
       the rails, on the tub's straps); cmti_high_rise_hot
   * - P5
     - If the wells lag the port by the lumps' time constants (267 to
       480 ps), a top-plate net's capacitance to a well acts as a low-side
       stray.
     - cmti_static through the residual
     - None. The deep n-well's own RC time between taps 20 um apart is
       about 10 ps, and the own extraction carries the wells' resistance.
     - the hold rows on the own extraction
   * - P6
     - The balance is judged on the array cell alone, which leaves out
       any stray that the top cell adds to the top-plate nets.
     - cmti_static_stretch and the mismatch rows
     - The routes and their guards are drawn in the array cell, so the
       top cell adds only the input tracks inside the paths, which lie
       over the p-well of the tub. The low-side strays of the three nets
       in the whole receiver's extraction are given in
       doc/reports/extracted.md.
     - ``python3 -m ortolan.strays`` on the own extraction
   * - P7
     - Pieces of VDDH, VSSH and GND that carry the same label could be
       joined by name, so a cut strap or a plate without vias would pass.
     - a layout fault unseen
     - The project's own layout rule check reads each ring's net through
       its contacts and the metal above them, from every contact, and
       refuses a side that runs more than 2 um without one. A cut strap
       that leaves each piece labelled is not judged.
     - tests/test_tub.py (a ring on the wrong net, a side without
       contacts)
   * - P8
     - A probe label on the wrong shape moves a probe to another net
       while LVS still passes.
     - bench figures measured on the wrong node
     - Each probe label is placed on the point of the cell's own label of
       the same net, which the row generator puts on that net's track.
     - none beyond the construction

Found while sizing other targets
--------------------------------

These came from runs of ``python3 -m ortolan size`` on the targets of
specs/ and tests/cases/targets/ with the input-stage axis of the grid, at
the commit that added it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - Walked all at once, the grid with the width of the compensation
       input stage chooses mirrors at half scale and the stage at twice
       its width for specs/ccls_rx.yaml (k 0.25, l 0.5/0.5 um, mirror
       x0.5, IDWN 4 and IUP 3 fingers, m 2, copy x1, MB1P 4 um, MIN 1 um,
       predicted iq 229 uA against 234 uA), which doubles the stage and
       its decoupling and changes the signed-off design.
     - the specification's sizing would move for about 2 % of iq
     - The search walks the grid with the base stage first and widens the
       stage only where none of the candidates that it checks holds; make
       size gives the committed sizing byte for byte.
     - tests/test_size.py (the staged walk with stub screens, and the
       tables test that compares the default target's sizing with
       design/ccls_rx.sizing.yaml)
   * - G2
     - A headroom bound from the follower at XC itself (XC held 0.5 V past
       the rail, the follower's current read from the tables) gives the
       chosen sizing falling quasi-static slews of 47 to 114 V/ns at the
       19 corners where the fixed bound gives 114 to 275 V/ns and the
       trip-slew bench holds falling ramps to 400 V/ns at tt
       (doc/reports/margins.md, generated sizing).
     - the screen does not see the stage's width, so it can reject a
       candidate that a wider stage would hold
     - None yet. The bound was not kept, because the junction at XC
       clamps further past the rail at milliamps than 0.5 V and no bench
       fit of it exists; the screen keeps the fixed bound of the
       compensation gate 0.3 V below VSSH, and the stage's width acts
       through the transient check, which runs its devices.
     - open as ``ortolan:review:G2``
   * - G3
     - The second target (200 fF, 30 V/ns) at the margins that were the
       default before (1.3 on every row but iq) has no sizing with the
       stage of the base file.
     - the tool could not size a larger capacitor on its own (N12)
     - With the stage in the grid the search sizes it with the stage at
       twice its width (k 0.25, l 0.5/0.5 um, mirror x0.5, IDWN 4 and
       IUP 3 fingers, m 2, copy x1, MB1P 4 um, MIN 1 um). At the margins
       from the model's error it is sized with the base stage.
     - tests/test_size.py (tables test on
       tests/cases/targets/second_200ff_margin13.yaml); make second-target
   * - G4
     - specs/fast_100ff.yaml (40 V/ns, 100 fF, every margin from the
       model's error) is sized with the stage at twice its width (k 0.25,
       l 0.5/0.5 um, mirror x0.5, IDWN 4 and IUP 3 fingers, m 2, copy x1,
       MB1P 4 um, MIN 1 um), because the 16 checks of the base stage's
       walk ran out on cheaper candidates that failed the transient
       check; a costlier sizing with the base stage may hold.
     - a wider stage than needed, in area only
     - None. Each stage's walk is limited by the same count of checks, and
       the report names the count.
     - python3 -m ortolan size specs/fast_100ff.yaml (22 candidates
       checked, 16 of them with the base stage)
   * - G5
     - On the 200 fF sizings, ngspice's trapezoidal steps collapse in the
       sign-off's own decks: the transfer bench at ss_1v60_m40c stops at
       702.3 ns in the 50 V/ns falling ramp with VCC 1.6 V and does not
       finish in 20 minutes with VCC 1.98 V, and the hold bench of the
       tight sizing at sf_1v98_125c does not finish in 20 minutes. The
       same decks with ``.option method=gear`` end (24.5 s for the transfer
       run with VCC 1.98 V, 5.3 s for the hold run) and hold every row of
       the target; trtol 1 or reltol 1e-4 also end the
       1.6 V run (doc/reports/trial_numerics.md).
     - a trial corner is reported not measured though the circuit holds
       it; a sign-off of another sizing could stop the same way
     - None in the benches. Moving the signed-off receiver's benches to
       gear changes the method of every signed-off figure; where both
       methods finish, gear gave the same ladder steps and iq within
       0.1 % and delays 4 to 6 % shorter. The trial tables keep these
       corners as not measured.
     - open as ``ortolan:second-target``; doc/reports/trial_numerics.md

Review of the sizer's changed plan
----------------------------------

A reviewer who had no part in the change got the locked limits, the
tables of the architecture and the changed plan of the sizer (corners from
the target's spans, default margins from the model's error, the input
stage in the grid, and the trial targets), and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - specs/ccls_rx.yaml keeps delay_margin at 1.3, below the model's
       measured delay error.
     - delay could pass the screen falsely
     - None. The target keeps its own margins so that its sizing stays
       as signed off; its chosen sizing holds the delay to DET by 9.84.
     - doc/reports/sizing.md, the row table of the search
   * - V2
     - The default cmti_margin of 1.06 rests on the rising trip slews at
       three corners. For the hand sizing the model's falling trip slews
       were 1.85 to 2.39 times the bench at tt and sf_1v98_125c.
     - cmti_static could be missed by a sizing that the screen passes
     - None yet. The trial targets run the hold bench at three corners of
       each target; a comparison of both polarities at every corner has
       not been run.
     - open as ``ortolan:review:V2``
   * - V3
     - cmti_residual_3sigma takes the same 1.06, which was not measured
       against mismatch samples.
     - cmti_static_mc could be missed
     - None yet; no comparison of the 3-sigma figure with the 40 samples
       of the hold bench has been made for a generated sizing.
     - open as ``ortolan:review:V3``
   * - V4
     - The transient check's ramps default to 1.06 times the target, but
       the check leaves out mismatch beyond its eight samples and the
       layout's parasitics.
     - cmti_static on the extracted receiver
     - None yet. The extracted receiver's rows are open in signoff/pending
       already; no margin of the check has been set against extraction.
     - open as ``ortolan:review:V4``
   * - V5
     - A target may set any margin down to 1, below the model's error.
     - a target's own choice passes rows falsely
     - None. A target that sets its own margin is marked so in the
       margin table of its sizing report.
     - tests/test_size.py, the margin table of the report
   * - V6
     - iq_margin 1.05 leaves no slack over the 5 % error.
     - iq
     - None. At every compared point the screen's iq lies above the hold
       bench (1.04 to 1.10 times), so its error is on the safe side.
     - the trial tables (iq predicted against the hold bench)
   * - V7
     - If iq_margin 1.05 was new to specs/ccls_rx.yaml, its sizing could
       move.
     - the specification's sizing
     - The target has stated 1.05 since the search replaced the hand
       sizing (N9); make size reproduces design/ccls_rx.sizing.yaml byte
       for byte.
     - tests/test_size.py (tables test against the committed sizing)
   * - V8
     - The delay ratio of 0.69 has no stated corner; the ratio differs by
       corner and VCC.
     - delay
     - The default is set by the least ratio of the comparison, 0.67 at
       ss_1v60_m40c with VCC 1.98 V, so 1.49.
     - tests/test_target.py (the defaults)
   * - V9
     - Supply spans are accepted down to 1.28 V, where the model's
       headroom bound was never compared with a bench.
     - a low-supply target sized on an untested model
     - The sizing report marks a span below 1.6 V, the least supply of
       every comparison; such a span is not refused.
     - open as ``ortolan:review:V9``; tests/test_size.py (the mark)
   * - V10
     - VCC and VDDH vary independently; the corners carry one supply.
     - edges at the least VCC with VDDH high could be left out
     - The check runs every edge at the least VCC of the span at every
       corner it picks, whatever that corner's VDDH.
     - the transient check's description in doc/reports/sizing.md
   * - V11
     - The trial rows could run VCC outside the target's span.
     - delay, cmti_dynamic and pwm_missed of a trial
     - The trial passes VCC at both ends of the target's span to the
       transfer bench (--at vddl=...).
     - tests/test_trial.py
   * - V12
     - The trials no longer run the trip-slew bench, the reference of the
       cmti margin.
     - the model's error goes unchecked on new targets
     - None. The trip-slew run of the second target at sf_1v98_125c
       stalled in ngspice for 36 minutes; the trials run the sign-off's
       own hold ladder beside the screen's quasi-static slews.
     - the trial tables
   * - V13
     - A wider stage doubles the capacitance at XC, which slows the
       compensation at the start of a ramp and its recovery, and the
       screen cannot tell the stage's widths apart.
     - lag and pwm_missed with VSW following OUT
     - The transient check runs the stage's devices with their
       capacitance, and the area estimate counts the stage. A sizing with
       the wider stage is run in the sign-off's benches by make
       second-target-tight: it holds every row at tt and ss_1v60_m40c,
       pwm_missed included, and its hold run at sf_1v98_125c did not
       finish in 20 minutes.
     - make second-target-tight (doc/reports/second_tight.md)
   * - V14
     - "Widened only where no candidate holds" could be read per mirror
       point or over the whole grid.
     - clarity
     - Over the whole grid: the candidates with the base stage are walked
       first, up to the count of checks (G4). The sizing report says so.
     - tests/test_size.py (the staged walk)
   * - V15
     - A supply end such as 1.975 V could take the name of another; a tt
       moved off nominal keeps the name tt; equal span ends repeat corners.
     - clarity
     - Names carry up to four decimals (1v625), a moved tt is named with
       its supply and temperature, equal ends give one corner, and a
       reversed span is refused.
     - tests/test_target.py
   * - V16
     - The table cache is judged by age alone, so tables made with another
       install of the kit would be reused.
     - stale device tables
     - None yet; the cache does not record the model files it was made
       from. Each table is written to a temporary file and renamed.
     - open as ``ortolan:review:V16``
   * - V17
     - A later change of the limits file would not reach the tool.
     - the corners of the specification
     - The corners that the specification's spans give are compared with
       the limits file field by field.
     - tests/test_target.py
