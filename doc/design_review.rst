=====================================
coe-downmixer-5g2 design review table
=====================================

1. Review of the plan
=====================

The plan was read against the specification before design started. Each
fault below came with a concrete case, the plan was changed as stated, and
the test or run named in the last column is meant to keep the case covered.
Where that test is not built yet, its item stands in the pending list of the
sign-off configuration.

The table lists the faults found in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An all-zero start, or a synchronous reset with a stopped clock, leaves
       gm_en at 0 at the operating point. The receive benches then measure
       feedthrough with the core off, and supply power passes only because
       the core draws nothing.
     - high
     - The sequencer stores gm_off, so reset and an all-zero start both give
       gm_en = 1. Reset is asynchronous and every bench gives rst_n a real
       falling edge after t = 0. The co-simulation wrapper exports gm_off and
       a kit inverter makes gm_en, because d_cosim holds its outputs at 0 in
       the operating point.
     - conversion bench (im1_ma and im2_ma beside cg_db); reset test of the
       sequencer bench (Icarus from unknown registers, Verilator from an
       all-zero start, sequencer_reset row)
   * - R2
     - The squaring cell alone gives 10 to 17 mV at the weakest corner
       against an offset sigma near 20 mV, so a large share of good dies
       would fail the self-test while the selftest rows, which have no
       samples, still pass.
     - medium
     - An AC-coupled IF gain stage of about x3.5 ahead of the squaring cell,
       at most 0.15 pF on each IF pin, and input pairs sized so that 3 sigma
       of the combined offset fits inside the 15 mV margin.
     - detector_chain bench, project rows with 16 samples at tt; the whole
       self-test with 16 samples at tt (make selftest-mismatch), whose run
       is not finished and stands in the pending list
   * - R3
     - A beta multiplier that never starts settles at once on its leakage
       current, and a start-up branch that stays on holds the current high.
       Both would pass a settling time alone.
     - medium
     - Settled means within 5 % of the final current, the final current
       within 20 % of the design value at that corner, and the start-up
       branch off at the end. Otherwise the bench prints no figure. The ramp
       starts from 0 V without an operating point.
     - startup bench at every corner, after a 50 ns and a 1 ms ramp; fault
       startup_cut, which moves the start-up device's drain to nbias
   * - R4
     - Under the constant-gm bias the load drop goes as 1/(mu R), so it is
       largest hot with bcs resistors. At ff, 85 C, 1.08 V the IF common mode
       fell to 0.31 to 0.57 V and the quad ran in triode for much of the LO
       cycle.
     - medium
     - The drop is budgeted at 0.33 V or less where it is largest, and the IF
       common mode stays above the stack's minimum at every corner.
     - crossing record (make crossings), with ff, 85 C, 1.08 V and bcs
       passives, which prints the IF common mode
   * - R5
     - A diode replica of M1 sits at Vds = Vgs, well above M1's own drain
       voltage, so M1 runs up to 30 % below its mirror ratio at ss_cold and
       the worst-corner gain loses about 2 dB.
     - medium
     - vb_gm comes from a 1/16 replica of M1 under a replica of the quad with
       its gate at vb_lo, and 16 times the coil's DC resistance in its
       source.
     - conversion bench, M1 and M2 currents printed at every corner
   * - R6
     - A 6 dB typical gain target did not close once the IF pole, the
       coupling divider, the M1 drain capacitance and the coil resistance
       were counted.
     - medium
     - The gain budget names each loss. The typical target is at least 4 dB
       and the worst corner at least 2 dB.
     - conversion_gain at every corner; gain budget in the datasheet
   * - R7
     - The CPU table overran its caps (ripple window of 100 ns, self-test at a
       5 ps step, faults on long benches).
     - medium
     - Ripple DFT of 50 ns, feedthrough DFT of 20 ns, self-test largest step
       of 10 ps, CPU seconds recorded per bench, faults on short benches.
     - README bench table with CPU seconds at tt

2. Second review of the plan
============================

A second reading of the plan and the specification raised three more cases.
The table lists them with the state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - Gain referred to the loaded pin voltage hides the input loss, while
       IIP3 counts available power. With about 5 - j10 ohm per RF pin, a
       -30 dBm source leaves 5.7 mV at the pins instead of 14.1 mV, so a
       gain row of +4 dB stands beside an IF voltage 3.9 dB below the
       matched input, and a larger Cp gains IIP3 by losing signal.
     - medium
     - Conversion gain is referred to half the source's open-circuit voltage
       (14.1 mV at -30 dBm), the same reference as IIP3. The pin-voltage gain
       is printed beside it as information (cg_pin_db).
     - conversion bench (cg_db, cg_pin_db); spectrum measurement tests
   * - R9
     - gm_en is 1 from the operating point, so no run judges the bias being
       switched on. A bias that recovers slowly, or never, after the test
       passes every row and leaves the receiver dead.
     - medium
     - The sequencer opens each test with a discharge step (gm_en = 0 for
       four cycles, 80 ns), so on_settle always starts from a discharged
       bias and the on strobes judge the switched-on transconductor.
       on_settle is twelve cycles (240 ns), sized for the slowest
       corner's turn-on of the transconductor gates (gm_on_ns, 137 ns at
       ss_cold) plus the detector's settling.
     - selftest bench at every corner; gm_off_ns and gm_on_ns of the
       startup bench at every corner
   * - R10
     - The threshold's common mode was undefined. A tester that applies a
       fixed level can leave the threshold pair of a shared-tail latch cut
       off, so the comparator compares the detector with zero and its
       offset decides.
     - medium
     - The threshold common mode at thr_p and thr_n is 0.80 x vdda with a
       tolerance of +-50 mV. The detector output and the latch are designed
       for that range.
     - detector_chain bench at both ends of the tolerance

3. Review of the first whole-macro revision
===========================================

The first revision that ran the whole macro at every corner was read again
against the specification, with runs of the receive decks on the schematic.
The table lists the five cases found, each with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The IM3 bench put its tones 10 MHz apart, where the specification
       asks for 5.200 and 5.201 GHz. At -30 dBm per tone IM3 read -55.4 dBc
       with 10 MHz spacing and -60.2 dBc with 1 MHz spacing over a 1 us
       window, and tighter tolerances left the first figure unchanged, so
       the printed IIP3 of -2.3 dBm was not the specification's figure.
     - medium
     - The im3 bench runs the specification's tones with a coherent 1 us
       window after 20 ns of settling, and prints IM3, IIP3, OIP3 and gain
       with Cp and with Cp taken out of a copy of the netlist. Cp is found
       by its nets, so the copy works on the extracted core too.
     - im3 bench; tests of the IM3 measurement, one of which refuses a
       10 MHz record
   * - R12
     - At ss_cold the specification's tones gave IM3 of -50.8 dBc at
       -30 dBm per tone, an IIP3 of -4.6 dBm, below the specification's
       -3 dBm. The constant-gm bias gave M1 0.88 mA there against 1.40 mA
       at tt, and the macro drew 2.1 mW.
     - high
     - Single-block two-tone runs put the dominant IM3 in the quad, which
       is linearized by its DC current against the RF current. The core
       current was doubled and the loads cut to about 100 ohm (design
       notes, section 1.16).
     - three-corner two-tone record (make im3-corners); iip3 row of the
       model bench at every corner
   * - R13
     - With 10 MHz spacing IM3 rose 14.9 dB from -30 to -20 dBm per tone,
       not 20 dB. An intercept taken at one level is not a third-order
       intercept unless the slope is shown.
     - medium
     - A level sweep from -35 to -15 dBm per tone is recorded with the
       fitted slopes, and the departure from 3:1 is stated.
     - level sweep record (make im3-levels)
   * - R14
     - At -20 dBm per tone, Cp of 0, 0.15, 1.2 and 2.4 pF gave IIP3 of
       -0.0, +0.2, +4.5 and +7.7 dBm and conversion gain of 6.8, 6.3, 1.8
       and -1.5 dB, with OIP3 within 0.6 dB. Cp acted as an input
       attenuator, and IIP3 was bought with gain.
     - medium
     - The source of IM3 was found before Cp was sized (design notes,
       section 2). The Cp sweep is recorded, and the result is stated in the
       notes and the README.
     - Cp sweep record (make cp-sweep); im3 bench with and without Cp
   * - R15
     - The startup bench ramped the supply over 5 us only, and its settling
       figure was 0 us at every corner, so the row could not tell a slow
       start from a fast one.
     - medium
     - The bench ramps the supply in 50 ns and in 1 ms and prints the later
       settling. The fault of R3 is planted as a patch that cuts the
       start-up branch.
     - startup bench at every corner; fault startup_cut

4. Review of the resized core
=============================

The resized core (core current doubled, loads at about 100 ohm) was read
against the specification and the plan by a reviewer with no part in it,
after it had been built and drawn. The blocks, their topology and the bias
scheme are unchanged, so no review was held before the resize. The table
lists the cases found, each with the run or calculation that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The first merge of the extracted fingers wrote each group as one
       device of ng fingers. The kit's model scales the gate fringe with
       1/ng, so M1's gate capacitance fell from 235 fF to 160 fF and the
       quad's from 58.7 fF to 41.2 fF, and conversion gain read 4.29 dB at
       tt where the drawn fingers give 3.54 dB (device runs at 5.2 GHz and
       the conversion bench on both netlists).
     - high
     - Each group is written as m copies of one drawn finger, which gives
       the drawn gate capacitance and gm, at the same simulation cost.
     - tests of merge_fingers.py; conversion bench on the drawn core (3.54 dB
       at tt, 3.52 dB finger by finger)
   * - R17
     - With the IF about 2.3 dB lower after the resize, the detector gives
       26.4 and 27.5 mV at ss, 85 C, 1.08 V and ff, 85 C, 1.08 V for the
       IF of those crossings (about 20.7 mV peak), which leaves 10.4 and
       11.5 mV above the 16 mV threshold, short of the plan's 15 mV margin
       beyond 3 sigma of the combined offset (about 13 mV).
     - medium
     - The IF gain stage has about 1.6 times its former gm (eight tail units,
       M1 and M2 at 36 um, PMOS sources returning 30 uA a side, so the loads
       keep their drop and pole), which gives 1.26 to 1.29 times the gain at
       100 MHz. The threshold is 18 mV, half of the weakest output for a
       19 mV IF (35.9 mV at ss, 85 C, 1.08 V). With their own IF the hot
       crossings now give 24.5 and 23.6 mV above it, and 18.0 mV below it
       without IF. The combined offset grew to about 16.7 mV (3 sigma),
       which the 18 mV margins still clear (design notes, section 1.25).
     - detector_chain at the hot low-supply crossings with their own IF
       (make crossings); detector_chain rows, 16 samples at tt; selftest
       rows at tt, ss_cold and ff_hot
   * - R18
     - Supply power at tt is 6.8 mW against the plan's target of 3.5 mW
       and its ceiling of 5 mW, and the core draws 2 x 2.6 mA against
       2 x 1.25 mA. The limit of 10 mW holds.
     - low
     - None needed for the limit. The plan's power and core current figures
       are restated here: core 2 x 2.6 mA at tt, macro 6.8 mW at tt.
     - supply_power row at tt
   * - R19
     - LO feedthrough of the worst of 16 samples is about -25 dBc on the
       drawn core, against the plan's -35 dBc target and -31.2 dBc on the
       first schematic. The limit of -20 dBc holds.
     - low
     - None needed for the limit. The smaller margin is recorded.
     - lo_feedthrough row, 16 samples
   * - R20
     - The detector chain bench still fed its IF through 125 ohm per leg,
       the first core's load in parallel with half the IF load, and a
       cross-reference in this table pointed at the wrong section.
     - low
     - The bench now uses 85 ohm (the resized load in parallel with half the
       IF load) and the reference is corrected. No figure moves, because
       the source pole with 0.3 pF lies above 4 GHz either way.
     - detector_chain bench

The reviewer also checked and found sound: the headroom at ff, 85 C,
1.08 V, bcs (IF common mode 0.754 V, M1 Vds at least 0.333 V, quad gate
voltages within 1.32 V); ss, 85 C, 1.08 V with bcs resistors as a less
severe case; bias tracking of the M1 current against the reference; the
19 mV IF of the detector chain against ss_cold; the rppd loads at 1.3 um
(84.5 ohm of body and 17.5 ohm of contact); the IF pole. IIP3 on the
corrected netlist, ripple and the self-test at the crossings, gate-oxide
voltages at ff_hot and the rppd current density were not checked in that
reading.

5. Findings while building the model, the logic bench and the flow
==================================================================

The model, the sequencer's bench and its flow were checked against the
transistor runs and the specification as they were built. The table lists
the cases found, each with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With its cubic fitted to single-tone compression, the model read
       +4.6 dBm of IIP3 at ss_cold against +0.5 dBm on the transistors, and
       a copy with the core current halved kept the model at +9.9 dBm while
       its transistors gave -5.1 dBm at 20 MHz spacing. The iip3 row could
       pass a circuit whose linearity had failed.
     - high
     - The size of a3 comes from the transistors' two-tone at 20 MHz
       spacing and compression gives only its sign, so the model errs low
       at every corner (design notes, section 1.22).
     - model bench at every corner (iip3 row, and the compression fit
       printed beside it); fault replica_sized_as_m1, caught until the
       refit of section 6 and open since (design notes, section 1.33)
   * - R22
     - The model's LO sign, sampled every 5 ps, aliased an LO harmonic onto
       5.3 GHz at -58 dBc, which put -56 dBc of IM3 into the model even
       with a3 at zero.
     - medium
     - The sign is averaged over each step with the crossing interpolated
       (design notes, section 1.20).
     - tests of the model bench, which run the model in Icarus and recover
       its own cubic
   * - R23
     - The model formed the IF from the whole differential current, so a
       fitted a1 came out at half an input device's gm.
     - medium
     - The IF is r_if / 2 times the commutated current (design notes,
       section 1.21).
     - tests of the model bench; a1 of 26.3 mS at tt beside gm of 29 mS
   * - R24
     - At tt the im3 bench's IM3 lies 2 dB above the largest neighbouring
       bin, and changing the largest step from 2.5 to 20 ps moved it by
       5 dB, so the typical IIP3 is a floor-limited reading.
     - low
     - None in the circuit. The datasheet gives the tt figure as +5 to
       +7 dBm, and the worst corner, which moves by 0.3 dB, sets the row.
     - step runs of design notes, section 1.23
   * - R25
     - After the bias generator's schematic was redrawn, the patches of the
       faults startup_cut and replica_sized_as_m1 no longer applied, so
       neither fault could run.
     - medium
     - Both patches were made again against the redrawn schematic, with the
       same one-line slips.
     - the fault checks of the sign-off run
   * - R26
     - OpenSTA times no clock-gating check on cmp_clk, which is clk gated by
       an AND with strobe_en, and rst_n has no synchroniser, so its removal
       is not timed either.
     - low
     - None needed. strobe_en comes from a falling-edge register, so it
       changes only while clk is low, and after reset every register but
       the synchroniser's first stage reloads its reset value in the first
       cycle.
     - sequencer bench (cmp_clk glitch and strobe-count checks, reset in
       every state); flow constraints

6. Review of the signed-off revision
====================================

A reader who had no part in the design read the signed-off revision as an
analog designer and ran short decks of its CI run on the extracted core,
with one setting changed where named. Each finding below was checked by a
run or a count of the layout. The table lists the cases and the runs that
now cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The receive windows opened at 20 ns, while the IF amplitude was
       still falling after the LO and RF started. In a single-tone run the
       bins next to the 100 MHz tone read -55 dBc at ss_cold and -63 dBc
       at tt at every level, and the model's 20 MHz two-tone put its IM3
       on exactly those bins (-56.2 dBc at ss_cold, the iip3 row's
       -1.93 dBm). The memory effect inferred from 10 against 1 MHz spacing
       rested on the same start and is withdrawn.
     - high
     - The drift is the RF gates' bias settling through the gate bias
       resistors (design notes, section 1.27). Single-tone windows open at
       60 ns and two-tone windows at 100 ns. Every bench that reads a
       product from a bin prints the floor of those bins and fails where
       the floor is less than 10 dB below the product at the row's limit.
       The model's cubic comes from a settled two-tone at two levels.
     - lo_ft_floor_dbc, sideband_floor_dbc and im3_floor_dbc in the CI run,
       the model bench's floor figures, the known-answer tests of
       tests/test_spectrum.py and tests/test_im3.py, and the records of
       make im3-corners and make linearity
   * - R28
     - The drawn core had one Via2 and one Via3 cut on each 0.6 um Metal3
       riser, with 2.62 mA (tt) and 3.92 mA (ff_hot) in the load risers
       against 0.4 mA a cut. A scratch extraction with 9 ohm a cut moved
       M1's current at tt from 2.62 to 2.25 mA.
     - high
     - The core's wiring was redrawn with via arrays and wide lines, and
       the loads were drawn 8 um wide for their head contacts (design
       notes, section 1.30).
     - the current check of layout/check_rules.py in make rules (CI),
       against the ff_hot table layout/gilbert_core_currents.txt from make
       currents, with its known-answer tests in tests/test_check_rules.py
   * - R29
     - The model's LO leakage was the mismatch-free one (8.9 uV at tt,
       about -67 dBc) while the worst feedthrough sample was -24.9 dBc, and
       the model kept it with gm_en at 0.
     - medium
     - The model's leakage is two phasors: the mismatch-free one and the
       worst feedthrough sample's (sample 4 at tt, rerun at each corner on
       the kit's mismatch models with its seed) minus it, which the model
       adds only while gm_en is 1.
     - leak_worst_dbc and leak_free_dbc of the model bench at every corner
       in the CI run, and the test of tests/test_model_fit.py that runs the
       model in Icarus with gm_en at 1 and at 0
   * - R30
     - The core's own row drove it from ideal current sources into diode
       replicas, through ideal coupling parts, with a square LO whose
       fundamental is 2.1 dB above a 0 dBm sine.
     - medium
     - benches/core.sp drives the core from the schematics of bias_gen
       and input_network, with a 0 dBm sine LO through 50 ohm legs and the
       power detector behind the IF load.
     - core_conversion_gain in signoff/gilbert_core.toml at every corner
   * - R31
     - The worst of 16 feedthrough samples was -24.9 dBc against the
       -20 dBc limit and the -35 dBc target, and -80 dBc without mismatch.
     - medium
     - The IF shunt capacitor went from 0.3 to 1.4 pF, which lowers the LO
       residue at the IF node (design notes, section 1.29).
     - lo_feedthrough with 16 samples in the CI run (worst sample
       -30.8 dBc)

The same review asked for a current table and a resistance budget per path
(R36 of the plan's review of section 8). The check of R28 also holds each
load resistor to its drains within 1 ohm and each transconductor source to
its coil pin within 0.5 ohm, counted at 9 ohm a cut and from the squares of
metal.

2. Review of the settled revision
=================================

The revision that first met every row of the specification was read again
against the plan's sections on budgets and on the model. Its clean-clone
CI run gave SIGNOFF OPEN for the macro. The table lists what was found,
with the case that showed each fault. R38 concerns the self-test margins
and is not yet answered here.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - model_agreement could not fail. a1 was the macro's own gain at
       -40 dBm, and the fit inverted the same IF chain that the model
       applies, so the model's gain at -30 dBm was the macro's less a
       small cubic term (3.0473 against 3.0468 dB at tt). Away from its
       fit the model missed. At -10 dBm and ss_cold it compressed 1.02 dB
       against the transistors' 0.25 dB.
     - high
     - Every parameter but the LO leakage is fitted from block runs at the
       same corner (model chapter, section 2). The whole macro only judges
       the model, at -30 dBm for model_agreement and at -10 dBm for the
       project's row model_compression, which holds the difference in
       gain change within 1 dB.
     - rows model_agreement and model_compression at every corner in the
       CI run, tests/test_model_fit.py, and the record of make model
   * - R39
     - The planted fault replica_sized_as_m1 was not caught. Under it the
       fit stopped on its slope check at ss_cold, so row iip3 got an
       error in place of a failing value.
     - high
     - The block fit does not stop under the fault, and the fault is
       aimed at model_compression. Under the fault the macro's gain
       expands 2.45 dB from -30 to -10 dBm at tt where the model gives
       0.63 dB (signoff sim of the model bench on a patched copy).
     - the fault replica_sized_as_m1 of signoff/downmixer.toml in the CI
       run
   * - R40
     - CI took 51 minutes on 8 cores. The im3 bench's three 1 us decks
       were the critical path, then the model fault's three reruns of
       the model bench, and the ripple bench ran a floor copy beside each
       of its 16 samples.
     - medium
     - The im3 bench's report in CI uses a settled two-tone at 20 MHz
       spacing over 50 ns, and the specification's tones over 1 us moved
       to make im3-corners. Ripple reads each sample's floor from empty
       bins of its own run. The three sign-off configurations run side by
       side with the tests.
     - the bench table of the project overview, from one clean-clone CI
       run alone (55 min 34 s, still over the 25 minutes, which stand in
       the pending list with design notes, section 1.36)
   * - R41
     - Two records described the previous core. The current table gave
       3.93 mA in M1 at ff_hot against 3.32 mA now, and the gain budget
       quoted 2.35 mA, 102 ohm and 3.54 dB.
     - low
     - The current table carries a stamp of the core's cell in the
       netlist it was simulated from, and the rule check refuses a table
       whose stamp is missing, garbled or another netlist's. The gain
       budget is rewritten from its own operating-point run (make budget).
     - make rules in CI, the stale table tests/cases/currents_stale.txt,
       which tests/test_check_rules.py must see refused,
       and the record of make budget
   * - R42
     - Decks that the project writes carried the sequencer's vvp as an
       absolute path, which ngspice lowercases. From a clone whose path
       had capitals the model bench's decks logged "Unable to open input
       file" and a port count mismatch, ran on without the logic, and one
       hung for over 12 minutes.
     - high
     - Every deck that the project writes links the vvp into its run
       folder under a lowercase relative name, and a run whose log holds
       either message fails.
     - tests/test_decks.py, with a root path that has capitals and a log
       with each message
   * - R43
     - The start-up row read "Bias settling", but its figure times only
       the reference current to within 5 %, not the gate biases.
     - low
     - Both results tables name the row for the reference current.
     - startup bench, row bias_startup
