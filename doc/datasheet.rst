=====================================================================
coe-downmixer-5g2: 5.2 GHz down-conversion mixer on IHP SG13G2
=====================================================================

1. Description
==============

coe-downmixer-5g2 is a double-balanced Gilbert down-conversion mixer macro
for the 5 GHz WLAN receiver, on IHP SG13G2 sg13_lv devices. A 5.1 GHz LO at
0 dBm converts the differential 5.2 GHz RF from the LNA to a differential
100 MHz IF, which drives a 1 kohm, 0.5 pF load directly. The transconductor
is an NMOS pair with a lumped degeneration coil in each source and a
cap_cmim capacitor Cp across gate and source of each device. Cp adds to the
gate-source capacitance in the term 1 + jw(Cgs + Cp)Zs that sets the
pair's third-order distortion. A switching quad commutates the pair's
current into rppd loads, with no tail source.

A constant-gm beta multiplier with start-up biases every block, and the
transconductor bias has an enable (gm_en). For production test, a power
detector on the IF and a StrongARM comparator judge the IF against a
threshold from the tester, and a SystemVerilog sequencer runs the test at
50 MHz: it judges four strobes with the transconductor biased and four with
it off, and sets pass only if the first four decide 1 and none of the
second. A real-number SystemVerilog model of the macro runs in Icarus and
Verilator for chip-level simulation.

The Gilbert core and the input network are drawn in Magic. Every receive
figure in this datasheet comes from their extracted layouts, with the other
blocks simulated from their schematics, unless the figure says otherwise.

2. Block diagram
================

The signal path and the test loop are shown below.

::

   rf_p/n --> input_network --rf_gp/gn--> gilbert_core --if_p/n--+--> IF load 1 kohm || 0.5 pF
   lo_p/n --> input_network --lo_gp/gn-->      |  src_p/n        |
                ^ vb_gm   ^ vb_lo          coil x2 (Q 10)        +--> power_detector --det_p/n--+
                |         |                                                                     v
             bias_gen <-- gm_en <------ sequencer <-- cmp_out <-- strongarm <-- thr_p/n (tester)
                |                        ^     |                     ^
                +-- vb_det               |     +-- cmp_clk ----------+
                                  clk, rst_n, test_en          pass, done

The Gilbert core is drawn below as its xschem schematic, with the quad
above the transconductor and Cp beside each input device.

.. image:: images/gilbert_core_schematic.png
   :width: 100%

3. Pins
=======

The macro's pins are listed in the table below.

============  =========  ====================================================================
Pin           Direction  Function
============  =========  ====================================================================
vdda          supply     analog supply, 1.08 to 1.32 V
vddd          supply     digital supply of the sequencer and pin buffers
vss           supply     ground
rf_p, rf_n    input      differential RF, 5.2 GHz, AC-coupled on chip
lo_p, lo_n    input      differential LO, 5.1 GHz, 0 dBm, AC-coupled on chip
if_p, if_n    output     differential IF, 100 MHz, into 1 kohm and 0.5 pF
thr_p, thr_n  input      self-test threshold from the tester, common mode 0.75 to 0.85 vdda
clk           input      sequencer clock, 50 MHz
rst_n         input      asynchronous reset, active low
test_en       input      starts the self-test on its rising edge (synchronised)
pass          output     self-test result, valid while done is 1
done          output     self-test finished, 1 until test_en falls
============  =========  ====================================================================

The source nodes src_p and src_n of the transconductor leave the core for
the two degeneration coils, which are lumped models (Q of 10 at 5.2 GHz)
outside the layout.

4. Operating conditions
=======================

The macro is specified over the conditions below. The three corners that
sign-off simulates are given with them.

===================  ==============================  ==========================
Condition            Range                           Sign-off corners
===================  ==============================  ==========================
Supply vdda, vddd    1.08 to 1.32 V                  tt 1.20 V, ss_cold 1.08 V,
                                                     ff_hot 1.32 V
Temperature          -40 to 85 C                     tt 27 C, ss_cold -40 C,
                                                     ff_hot 85 C
Process              MOS tt, ss, ff; passives        MOS tt/ss/ff with resistor
                     typ, bcs, wcs                   and capacitor typ/wcs/bcs
RF input             5.2 GHz, -30 dBm typical        from a 100 ohm source
LO input             5.1 GHz, 0 dBm                  from a 100 ohm source
IF load              1 kohm in parallel with 0.5 pF  as specified
Sequencer clock      50 MHz                          50 MHz
===================  ==============================  ==========================

RF and LO powers are available powers of a 100 ohm differential source.
Conversion gain is the differential IF amplitude at 100 MHz over half the
source EMF, so it includes the input match.

5. Electrical characteristics
=============================

The table below gives the main figures at each corner. Unless a row says
otherwise, each comes from the whole-macro sign-off run of continuous
integration at the revision named in section 10, on transistors, with the
Gilbert core and the input network from their extracted layouts and the
other blocks from their schematics.

=================================================================  ===========  =======  =======  =======  ==================
Figure                                                             Limit        tt       ss_cold  ff_hot   Source
=================================================================  ===========  =======  =======  =======  ==================
Conversion gain, RF -30 dBm (dB)                                   at least 0   3.05     2.02     3.57     conversion bench
IIP3, tones 5.200 and 5.201 GHz (dBm)                              at least -3  +1.77    +1.32    +3.65    model, fitted at
                                                                                                           each corner
IIP3, same tones, transistors (dBm)                                none         +5.96    -0.32    +6.69    make im3-corners
Model gain minus transistor gain (dB)                              at most 1    0.014    0.061    0.140    model bench
Supply power (mW)                                                  10 at tt     5.84     3.26     9.64     conversion bench
LO feedthrough at the IF (dBc)                                     at most -20  -30.8    n/a      n/a      feedthrough bench,
                                                                                                           worst of 16 samples
20 MHz supply ripple sideband (dBc)                                at most -30  -51.1    -49.2    -50.9    ripple bench
Reference current settling within 5 % after the supply ramp (us)   at most 2    0.02     0.22     0.05     startup bench
Self-test pass, RF -30 dBm                                         1            1        1        1        selftest bench
Self-test pass, no RF                                              0            0        0        0        selftest bench
=================================================================  ===========  =======  =======  =======  ==================

Supply power is limited at tt only. The LO feedthrough is judged on 16
mismatch samples at tt, whose values lie between -52.2 and -30.8 dBc. Each
window opens after the RF gates' bias has settled, 60 ns after the sources
start for one tone and 100 ns for two, and every product read from a bin
lies well above its floor, read from a run without the product or from
bins of the same run that no product reaches: -97.1 dBc for IM3 at tt,
-73.3 to -88.6 dBc for the ripple sidebands and -106 dBc or lower beside
the LO. The transistor IIP3 row comes from the recorded
two-tone run at the three corners (make im3-corners, at commit 012503f,
the design of this revision), because a 1 us two-tone takes about 14 CPU
minutes on the extracted blocks and runs in CI at tt only.

6. Linearity and Cp
===================

Cp (0.15 pF per side, a 10 um square cap_cmim) is placed across gate and
source of each transconductor device. The table below sets the two-tone
figures with Cp beside those of the same netlist with Cp taken out, at
-30 dBm per tone (im3 bench, extracted core and input network, make
im3-corners), with the model's IIP3 from the model bench of the CI run
(make linearity sets the two side by side).

=========  ================  ===============  ===================  ==========
Corner     IIP3 with Cp      IIP3 without Cp  Gain with / without  Model IIP3
=========  ================  ===============  ===================  ==========
tt         +5.96 dBm         +5.54 dBm        3.04 / 3.59 dB       +1.77 dBm
ss_cold    -0.32 dBm         -0.85 dBm        2.00 / 2.56 dB       +1.32 dBm
ff_hot     +6.69 dBm         +7.18 dBm        3.56 / 4.06 dB       +3.65 dBm
=========  ================  ===============  ===================  ==========

On the drawn core, Cp buys 0.4 and 0.5 dB of IIP3 at tt and ss_cold for
0.5 to 0.6 dB of gain and costs 0.5 dB at ff_hot. Single-block runs place
most of the IM3 in the switching quad rather than in the degenerated pair
(make im3-blocks, previous core), which is where Cp cannot act. The Cp
sweep below was run on the schematic before the core was drawn (make
cp-sweep, tt): the output intercept rises by 1.6 dB at 0.5 pF, but the
gain then falls below the 2 dB design target at ss_cold. At the
specification's tones the model lies 4.18 and 3.04 dB under the
transistors at tt and ff_hot and 1.64 dB over them at ss_cold (section 8).

.. image:: images/im3_cp.png

The two-tone spectrum at tt at the specification's tones (im3 bench,
make im3-corners, extracted blocks, -30 dBm per tone) is shown below. CI
runs the same bench on a settled two-tone at 5.200 and 5.220 GHz, where
IM3 read -71.3 dBc with Cp and -70.3 dBc without, over a floor of
-97.1 dBc. The IM3 products at 99 and 102 MHz lie
71.9 dB below the wanted tones, and the same bins read -98.4 dBc in the
run with one tone.

.. image:: images/two_tone.png

The figure below sets the gain and the IIP3 against corner. The model's
IIP3 comes from the model bench of the CI run, the transistors' from the
recorded corner run.

.. image:: images/corners.png

7. Production self-test
=======================

The sequencer runs the steps below after a rising edge of test_en has
passed its two-flop synchroniser.

==========  =======  ==========  ======================
Step        gm_en    Comparator  Length at 50 MHz
==========  =======  ==========  ======================
discharge   0        idle        4 cycles (80 ns)
on_settle   1        idle        12 cycles (240 ns)
on_strobe   1        4 strobes   4 cycles (80 ns)
off_settle  0        idle        8 cycles (160 ns)
off_strobe  0        4 strobes   4 cycles (80 ns)
done        1        idle        until test_en falls
==========  =======  ==========  ======================

pass is 1 only if the four strobes with the bias on all decide 1 and none
of the four with the bias off does. cmp_out is sampled on the falling clock
edge that ends each strobe. The steps before done take 32 cycles (640 ns),
and the synchroniser adds two. If test_en falls during a test, the sequencer returns to
idle with gm_en at 1 and pass and done at 0.

The table below gives the detector output minus the threshold, read 5 ns
before the first strobe of each step, from the selftest bench of the CI run
(whole macro on transistors with the sequencer in Icarus, RF at -30 dBm,
threshold 18 mV). The plan asks for at least +15 mV with the bias on and at
most -15 mV with it off.

=========  =============  ==============
Corner     Bias on (mV)   Bias off (mV)
=========  =============  ==============
tt         +46.2          -17.9
ss_cold    +31.8          -17.8
ff_hot     +41.6          -18.0
=========  =============  ==============

The threshold (thr_p - thr_n) is 18 mV, set as half the weakest detector
output for a 19 mV IF, at a common mode of 0.8 vdda within a window of
0.75 to 0.85 vdda. Under mismatch the detector chain bench decides right in
all 16 samples at tt, at 0.8 vdda, and without mismatch at both ends of the
window at every corner. The whole
self-test with 16 mismatch samples at tt (make selftest-mismatch, with four
samples run again from their run folders after a time-out) decides right
in all 32 runs, with bias-on margins of +35.2 to +54.4 mV and bias-off
margins of -13.2 to -23.1 mV with RF. With the lower
core current of this revision the IF at RF -30 dBm is 17.8 mV at ss_cold,
below the 19 mV of the detector chain bench, which stands among the open
items of the README. At the hot low-supply crossings, with their own IF of
19.8 and 19.6 mV, the detector lies 22.1 and 20.1 mV above the threshold
and 18.0 mV below it without IF (crossings record, make crossings).

The waveform below shows one self-test with RF at -30 dBm at tt.

.. image:: images/selftest.png

The sequencer's own bench, reset test and OpenROAD flow are summarised in
section 10.

8. Real-number model
====================

downmixer_model is a real-number SystemVerilog model of the whole macro,
with the transistor macro's ports (analog pins as reals) and the sequencer
RTL inside. It runs in Icarus and in Verilator on a 5 ps step. The RF input
is scaled to the gates (hin), passed through a cubic for the transconductor
(a1, a3), commutated by the sign of the LO with the quad's efficiency and
cubic (eta, b3), and filtered by one pole (r_if, f_if). LO leakage is
added at the IF, and the detector follows the mean square of the IF
through one pole before the comparator decides against the threshold. Its
18 parameters come from a file that the model bench writes at each corner,
so the model holds no fitted number. Its equations, parameter table and
limits are given in the model chapter (Real-number model, sections 1
and 4).

At each corner the model bench fits every parameter from block runs on
transistors: the input network and the transconductor with its drains
held by the quad, the quad and loads fed by injected RF currents, the
detector alone, and for the LO leakage the whole macro with and without
the mismatch of the worst feedthrough sample. The whole macro at -30 and
-10 dBm is run only to judge the model. The table below gives the bench's
figures at the three corners (make model, identical to the model bench
of the CI run). Icarus and Verilator agree to every printed digit, and the
bench fails if they differ by more than 0.01 dB.

=========================================  ===========  =======  =======  =======
Figure                                     Limit        tt       ss_cold  ff_hot
=========================================  ===========  =======  =======  =======
IIP3, 5.200 and 5.201 GHz (dBm)            at least -3  +1.77    +1.32    +3.65
Gain, model, RF -30 dBm (dB)                            3.034    2.079    3.432
Gain, transistors, RF -30 dBm (dB)                      3.047    2.018    3.572
Gain error (dB)                            at most 1    0.014    0.061    0.140
Gain change -30 to -10 dBm, model (dB)                  -0.57    -0.63    -0.37
Gain change -30 to -10 dBm, macro (dB)                  -0.21    -0.25    -0.22
Difference in gain change (dB)             at most 1    0.36     0.38     0.15
=========================================  ===========  =======  =======  =======

The model's IIP3 at the specification's tones lies 4.18 dB under the
transistors' at tt, 3.04 dB under at ff_hot and 1.64 dB over at ss_cold
(section 6). The quad's runs are fed purely differential currents, while
the driven pair in the macro also carries a common-mode current at the
beat frequency that modulates the quad's sources, so the block cascade
does not reproduce the macro's IM3 to 1 dB. The specification's IIP3
limit is judged on the model and met at every corner. At ss_cold, where
the model is optimistic, the transistors' -0.32 dBm is the figure to
design with. The model's other limits (compression above -10 dBm, the
detector's straight line) are given in the model chapter (Real-number
model, section 4).

9. Layout
=========

The Gilbert core and the input network are drawn in Magic from the kit's
device generators (layout/gilbert_core.tcl and layout/input_network.tcl,
with shared procedures in layout/common.tcl). Each passes DRC and LVS in
its own sign-off configuration, and the benches simulate its extraction
(capacitance only). The table lists the drawn blocks.

==============  ==========  ======================================================
Block           Area (um2)  Matching and wiring
==============  ==========  ======================================================
gilbert_core    9451        M1 and M2 interleaved ABBA ABBA with dummy fingers,
                            the quad a one-row common centroid, Cp beside each
                            device, via arrays and wide lines sized for the ff_hot
                            currents (extracted with its parallel fingers merged)
input_network   12442       RF caps side by side and LO caps side by side, each
                            with its bottom plate on the pin side, bias resistors
                            side by side in the same orientation
==============  ==========  ======================================================

Every wire and via of the core carries its mean ff_hot current within the
kit's limits (0.4 mA a via, 2 mA/um on Metal2 to Metal5, 1.2 mA/um of rppd
width), and the path from each load to its drains stays within 1 ohm and
from each source to its coil pin within 0.5 ohm, counted from the cuts and
the squares of metal. The project's rule script checks both against a table
of currents from a driven transient at ff_hot (make currents), and refuses
a table written from another netlist than the core's present extraction.
In the CI run of section 10 the worst cut carried 52 % of its limit and
the worst line 48 %.

.. image:: images/gilbert_core_layout.png

.. image:: images/input_network_layout.png

The degeneration coils, the wires between the blocks and the other blocks
are not drawn. The quad's centroid is one-dimensional and the loads have no
dummy devices.

10. Verification summary
========================

Continuous integration builds everything from source on a clean clone
(netlists, sequencer, layouts, extraction), then runs the project's tests,
its own rule check and signoff on the three configurations side by side.
The table below gives what the clean-clone run of revision c5405cf, alone
on 8 cores, checked and what it found. Later revisions changed only the
documents. Only a last line of SIGNOFF PASS is a sign-off.

==============================  ============================================  ================
Check                           Content                                       Result
==============================  ============================================  ================
downmixer, rows                 every row of the specification at tt,         16 of 16 met
                                ss_cold and ff_hot, 16 mismatch samples at
                                tt, whole macro on transistors, model,
                                sequencer bench, reset test and flow, and
                                three printed rows (IIP3 stretch at tt
                                missed on the model, IM3 with and without
                                Cp)
downmixer, project rows         detector chain under mismatch and at both     9 of 9 met
                                threshold levels, the model's fit (slope,
                                sign, floor), its floor and its gain change
                                from -30 to -10 dBm
downmixer, planted faults       startup_cut (start-up drain on nbias),        3 of 3 caught
                                off_strobe_bias_on (sequencer),
                                replica_sized_as_m1 (model_compression)
downmixer, verdict                                                            SIGNOFF PASS
gilbert_core                    DRC, LVS, extraction, the core's own row,     6 of 6 passed
                                layout fault quad_drain_swapped
gilbert_core, verdict                                                         SIGNOFF PASS
input_network                   DRC, LVS, extraction, the block's own row     5 of 5 passed
input_network, verdict                                                        SIGNOFF PASS
Project tests                   measurement, fit, flow, layout-rule and       545 passed,
                                sequencer-log tests (pytest)                  7 listed misses
Own rule check                  LU.b and wide-metal spacing on both drawn     no violation
                                blocks, path currents and resistance on the
                                core
Run time                        .ci/run alone on 8 cores                      55 min 34 s,
                                                                              23,780 CPU s
==============================  ============================================  ================

The run time exceeds the 25 minutes that CI aims at and stands among the
open items of the README.

The core's own row gives 3.40, 2.37 and 3.92 dB at tt, ss_cold and ff_hot,
driven from the schematics of bias_gen, input_network and power_detector
with a 0 dBm sine LO. The input network's row gives an RF transfer of 1.75,
1.43 and 1.96 dB (at least 1.1 dB). The logic figures of the run are listed
below.

========================================  ==========  ========
Figure                                    Limit       Result
========================================  ==========  ========
Failed checks of the sequencer bench      0           0
Unknown outputs after reset               0           0
Setup slack, slow and fast, 5 % derate    at least 0  +4.17 ns
Hold slack, slow and fast, 5 % derate     at least 0  +0.10 ns
Router violations                         0           0
========================================  ==========  ========

The runs below are too long for CI and are recorded with their command and
commit: the crossings of supply and temperature (make crossings), the
two-tone at three corners (make im3-corners), the model at three corners
(make model) and the two set side by side (make linearity), and the whole
self-test with 16 mismatch samples (make selftest-mismatch). The level and
Cp sweeps and the single-block two-tones (make im3-levels, cp-sweep,
im3-blocks) are records of earlier revisions of the core and were not run
again.

The open items that CI prints from the pending list are given in the
README. The noise figure was not simulated, because ngspice has no
periodic noise analysis, and the bias network was not run alone at the
beat frequency.

11. Comparison with the published design
========================================

The Cp technique comes from Murad et al., "A Design of 5.2 GHz CMOS
Up-conversion Mixer with IF Input Active Balun" (IEEE Symposium on Wireless
Technology and Applications, 2011), section II.B. The table below sets this
macro beside that paper's own column of its Table I.

======================  ==========================  ===========================
Figure                  Murad et al., Table I       This macro, tt
======================  ==========================  ===========================
Process                 0.18 um CMOS                IHP SG13G2 (0.13 um) sg13_lv
Supply                  1.8 V                       1.2 V
Direction               up-conversion               down-conversion
IF                      100 MHz (input)             100 MHz (output)
LO                      5.1 GHz, -5 dBm             5.1 GHz, 0 dBm
RF                      5.2 GHz (output)            5.2 GHz (input)
Signal power            IF -30 dBm                  RF -30 dBm
Conversion gain         6 dB                        3.05 dB
IIP3                    8 dBm                       +5.96 dBm (transistors)
OIP3                    10 dBm                      -1.0 dBm (into 1 kohm)
Noise figure            26 dB                       not simulated
Core power              2.48 mW                     5.84 mW (whole macro)
======================  ==========================  ===========================

The two designs differ in ways that the table does not show. The paper's
mixer takes a 100 MHz IF and converts it up, so its IIP3 is referred to a
100 MHz input, while this macro's is referred to the 5.2 GHz RF input, and
its OIP3 here is the IF tone's power in the 1 kohm load. The paper's figures
are SpectreRF simulations of a 0.18 um process at 1.8 V with on-chip
inductors, and its power is that of the core mixer alone. This macro's
power includes the bias, the test detector and the comparator, and its
coils are lumped models. The noise figure of this macro was not simulated,
because ngspice has no periodic noise analysis.
