===============================
coe-downmixer-5g2 design notes
===============================

1. Failures met in design
=========================

Each note gives a failure met while the macro was designed, its cause and
the fix. The run named in each note is the one that showed it.

1.1 Transconductor off at the operating point
---------------------------------------------

d_cosim holds every digital output at 0 until the first time step, so a
sequencer that drives gm_en directly gives gm_en = 0 at the operating point
and the receive benches start with the core off. The sequencer stores the
inverse (gm_off), its co-simulation top exports gm_off, and a kit inverter
(sg13g2_inv_2) on vddd makes gm_en. gm_en is then high from t = 0.

1.2 Icarus co-simulation used up by an operating point
------------------------------------------------------

A scratch deck of the sequencer behind its kit buffers ran ``op`` before
``tran``. The operating point started the Icarus simulation, ngspice then
printed "This VVP simulation has already run and can not be reused", and in
the transient the co-simulator had no ports (input and output counts 4/0),
so no output ever moved. Every deck that holds the sequencer runs ``tran``
alone, which computes its own operating point.

1.3 Enable timing read from the larger gate
-------------------------------------------

The first cut of the enable measurement took the larger of the two
transconductor gate voltages. On the rising edge of gm_en the larger gate
is the faster one, so the slower gate was never judged. The test with one
gate twice as slow as the other showed it (30 ns read against 60 ns
expected). Each gate is now timed on its own and the slower one sets the
figure, in both orders.

1.4 Cp below its planned ratio
------------------------------

The plan sizes Cp toward w^2 (Cgs + Cp) Ls of 0.4 to 0.6. With M1 at
192 um, Cgs near 47 fF plus 83 fF of overlap, and Cp at 0.15 pF, the
product is near 0.18 at 5.2 GHz, a hand estimate. A larger Cp lowers
gm_eff and the voltage that the source leaves at the pins, which costs
conversion gain. Cp stays at 0.15 pF. The source of IM3 and the Cp sweep
that settled it are in section 1.16.

1.5 Comparator offset from the threshold's common mode
------------------------------------------------------

With one clocked tail shared by the signal pair and the threshold pair, a
threshold common mode 50 mV above or below the detector's moved the trip
point by about 10 mV. The decision is taken while the tail node is still
falling and both pairs are in weak inversion, so the pair with the higher
common mode has more gain. Each pair now has its own clocked tail switch,
and the systematic offset stays within 1.5 mV at both ends of the
threshold window at every corner (scratch runs of the comparator alone).

1.6 Comparator kickback on unequal sources
------------------------------------------

The detector outputs sit behind tens of kilohms and a filter capacitor,
while the threshold comes through 50 ohm. At each rising clock the signal
inputs dipped and the threshold inputs did not, which gave about +6.5 mV of
offset. A 3 kohm and 300 fF filter inside the cell on refp and refn makes
both pairs dip alike. A charge-cancelling dummy was tried first and did not
remove the offset.

1.7 Detector headroom, gain and output level
--------------------------------------------

The first detector cut put 0.2 V across its w=2u l=1u tail units, which
left them in triode, so every tail now carries 0.3 V. The squaring cell in
moderate inversion gave only 6 mV at det, so the quad and the lower pair run
in weak inversion. Plain load resistors could not hold the output near
0.80 vdda, because the drop follows the constant-gm current. The output
level now comes from an rppd divider from vdda, and PMOS sources return the
current that the quad draws.

1.8 Comparisons in ngspice control blocks
-----------------------------------------

The detector chain bench first printed 2.4 ones in four strobes, and the
self-test bench a pass bit of 0.6. In a control block ``>`` redirects the
output of ``let`` to a file instead of comparing. Both benches compare with
``gt``.

1.9 Detector bias in the chain bench
------------------------------------

The first chain bench fed vb_det from a fixed 20 uA. At ff_hot that gives
20 mV at det for a 20 mV IF, against 32 mV with the bias generator, whose
constant-gm current rises hot. The bench now uses bias_gen.

1.10 Comparator random offset
-----------------------------

The first comparator was a single-stage StrongARM with 12u/1u pairs. The
16-sample detector_chain run at tt failed detector_chain_off in two samples,
and scratch runs with the kit's mismatch models put the comparator's own
offset at 15.5 mV sigma, against a hand estimate of 3.9 mV. At a common mode
of 0.80 vdda the pairs' drains fall into triode before the latch nodes
separate, so the pairs stop adding gain and the latch devices decide (a
1 mV step on a latch nmos gate moved the trip point by 2.4 mV). The cell is
now a double-tail StrongARM. The pairs discharge two precharged nodes with
50 fF each through weak split tails, and those nodes drive the latch
through pmos gates, so the latch fires while the pairs still have gain.
Scratch runs over 24 seeds gave 3.0 mV sigma, and the 16-sample
detector_chain run at tt then met both rows. The strobe current rose from
about 44 uA to 164 uA at tt, and it flows only during the eight strobes of
a test.

1.11 Self-test read before the bias had settled
-----------------------------------------------

With on_settle at eight cycles (160 ns), the first whole CI run passed the
self-test at every corner, but at ss_cold the detector was only 7.8 mV above
the threshold when the on strobes began, against a target margin of 15 mV.
The discharge step leaves the transconductor gates at ground, and at
ss_cold they take 137 ns to come within 5 % of their bias (startup bench,
gm_on_ns). The detector then needs up to about 75 ns more to settle, so the
strobes sampled a rising detector output. on_settle is now twelve cycles
(240 ns).

1.12 Start-up judged from one slow ramp
---------------------------------------

With a 5 us supply ramp the beta multiplier settled before the ramp ended,
so the startup bench read 0 us at every corner and could not tell a slow
start from a fast one. The bench now ramps the supply in 50 ns and in 1 ms
and prints the later settling (8 to 40 ns after the fast ramp, 0 us after
the slow one). Without its start-up branch the loop still starts at ff_hot,
and after the slow ramp at tt, so the start-up branch is what makes the fast
ramp at tt and both ramps at ss_cold work.

1.13 A failed start counted as an error
---------------------------------------

The start-up measurement exited with an error when the bias did not start.
signoff counts a run error as no catch for a planted fault, so the fault
that cuts the start-up branch could never have been caught. A bias that
does not start now prints its other figures and the reason, leaves
settle_us out and exits 0, so the row fails for want of its figure. A
missing or garbled table still fails the run.

1.14 Design current from the operating point
--------------------------------------------

With the start-up branch cut, the operating point at ss_cold found the
zero-current state (5.5e-5 uA) despite the nodeset, and a final current near
zero then lay within 20 % of that design value. The measurement now refuses
a design value below 1 uA. The healthy bias gives 14 to 34 uA at every
corner and crossing that was run.

1.15 Layout of the core
-----------------------

These failures were met while the Gilbert core was drawn with the kit's
Magic generators. Each was found by the kit's DRC deck or by LVS.

- Magic writes rppd without EXTBlock (111/0), so LVS saw no resistor. A
  marker in the top cell was not seen, because Magic reads GDS layers one
  cell at a time. extblock.py adds EXTBlock inside the resistor's own cell,
  over the SalBlock area and the contact heads, grown by 0.18 um.
- Neighbouring units first shared their guard rings, which merged contact
  cuts on unequal grids into bars (CntB.a1, CntB.b, CntB.h1) and gave Act.b
  and pSD.d errors. Units now abut, each in its own ring, and short Metal1
  links join the rings.
- With gate contacts at one end only, the generator put the ring 0.22 um
  from the open gate ends, under the 0.30 um of pSD.j. Gates are contacted
  at both ends, which also lowers the gate resistance.
- Metal2 notches on the dummies broke M2.b. One Metal2 plate over each dummy
  joins drain, source and gate, with a via down to the ring.
- A TopMetal1 tab of the TopVia1 size broke TV1.d. The tab is 2.8 um wide
  around a 1.2 um TopVia1.
- Quad source risers and transconductor drain risers overlapped between the
  drain_p and drain_n buses. The quad is placed first, the other risers are
  moved clear of it, and the script stops if two risers of different nets
  touch.
- After the last generator call Magic's box stayed in that cell, so the
  first placement did nothing and LVS read M3 as 24 um against 48 um. The
  box is reset in the top cell after each generation.

The drawn drain nodes carry 73 fF of wiring each, against 30 fF estimated on
the schematic, which costs about 0.7 dB of conversion gain at tt (conversion
bench on the landed sizes, 5.72 dB extracted against 6.41 dB).

1.16 IM3 from the quad, not the transconductor
----------------------------------------------

With the specification's tones (5.200 and 5.201 GHz, -30 dBm per tone) the
first core gave IM3 of -60.2 dBc at tt and -50.8 dBc at ss_cold, an IIP3 of
-4.6 dBm there. Scratch two-tone decks at tt on those sizes (not kept) split
the core into its blocks:

- the transconductor with its coils, input network and bias_gen, drains held
  at a fixed voltage: -75.9 dBc,
- the quad and loads fed by ideal linear RF currents of the same size, with
  150 fF on each source node: -55.8 dBc,
- the whole core with its bias, without the detector: -59.5 dBc.

The quad dominated. Its IM3 fell to -65.9 dBc when its DC current was
doubled, and to -64.4 dBc when the LO drive was doubled, while wider or
narrower quad devices, a higher vb_lo and a larger Cp made little
difference or made it worse. The quad's source node splits the RF current
between the switch pair and its capacitance, and the split follows the
switches' conductance, which the RF current itself modulates. IM3 therefore
falls with the ratio of the RF current to the quad's DC current.

The LO level is fixed by the specification, so the core current was doubled
(MP4 from 15 to 30 fingers, 2.6 mA in each M1 at tt) and the loads were cut
from 3.5 to 1.3 um of rppd (about 100 ohm) to hold the drop. In scratch core
decks (loads at 1.45 um) this moved IM3 at ss_cold from -51.9 to -67.3 dBc
for 1.6 dB less IF. The committed single-block benches (make im3-blocks,
drawn core) show the same split on the final sizes. The transconductor with
the quad frozen as a cascode gives -76.1 dBc at tt and -71.5 dBc at ss_cold,
against -74.5 and -61.1 dBc for the whole macro. The quad fed with linear
currents gives -61.1 dBc at the core's 2.6 mA and -55.6 dBc at half of it.
In the quad bench the source node also carries Cp and the source junction of
M1 through its on-resistance, so that bench reads worse than the whole
macro.

The effect of Cp depends on which block dominates. On the first sizes a
larger Cp only attenuated the input, because the quad's IM3 does not depend
on it. Once the quad was linearized, Cp of 0.15 pF gave 1.8 dB more IIP3
and 1.2 dB more OIP3 at tt for 0.6 dB less gain (im3 bench, schematic, with
and without Cp), so the technique then buys a little linearity beyond the
gain that it spends. On the drawn core the same comparison gives 0.3 to
1.2 dB more IIP3 for 0.5 to 0.6 dB less gain, with OIP3 within 0.7 dB
either way, so there Cp of 0.15 pF buys IIP3 mostly by spending gain
(make im3-corners).

1.17 Extracted fingers as separate devices
------------------------------------------

Magic extracts each finger of the core's transistors as a device of its own,
148 devices where the schematic has six. The receive benches then ran about
2.4 times slower than on the schematic (conversion bench at tt, 95 CPU
seconds against 41), and a three-corner two-tone run did not finish within
30 minutes. The benches now simulate the extraction with its parallel
fingers merged by merge_fingers.py.

The first merge wrote each group as one device of ng fingers with the
summed width and junction areas. The kit's model scales the gate fringe
with 1/ng, so that device had about 30 % less gate capacitance than the
drawn fingers (235 fF against 160 fF for M1 at tt), and the conversion gain
read 4.29 dB at tt where the fingers give 3.52 dB. Each group is now
written as m copies of one drawn finger with the mean junction areas, which
keeps the drawn gate capacitance and gm. The conversion bench gives 3.54 dB
at tt on it, 3.52 dB finger by finger and 4.13 dB on the schematic.

1.18 Linearity attempts
-----------------------

The core was sized for IIP3 of at least 0 dBm at every corner with
conversion gain of at least 2 dB, and the stretch of +3 dBm at tt was
attempted on the way. The table lists each attempt at the specification's
tones, -30 dBm per tone, with IIP3 by the 3:1 rule. The scratch core decks
hold bias_gen, input_network, gilbert_core and the coils with the IF load
but no detector, and were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - IIP3 tt (dBm)
     - IIP3 ss_cold (dBm)
     - Gain
   * - first sizes (MP4 15 fingers, loads 3.5 um, Cp 0.15 pF)
     - whole macro, schematic
     - +0.1
     - -4.6
     - 6.41 dB tt, 5.36 dB ss_cold
   * - core current x1.6, loads 2.2 um
     - scratch core decks
     - +3.9
     - -0.5
     - IF 28.9 and 25.7 mV (tt, ss_cold)
   * - the same with Cp 0.4 pF
     - scratch core decks
     - +5.2
     - -0.3
     - 1.1 dB below the previous line
   * - core current x2, loads 1.45 um
     - scratch core decks
     - +4.0
     - +3.6
     - IF 24.7 and 22.1 mV
   * - core current x2, loads 1.3 um, Cp 0.15 pF (built)
     - whole macro, schematic (im3 bench)
     - +6.7
     - +3.0
     - 4.11 dB tt, 3.11 dB ss_cold
   * - the built core, drawn
     - whole macro, extracted core (make im3-corners)
     - +7.2
     - +0.5
     - 3.52 dB tt, 2.55 dB ss_cold

The built core meets 0 dBm at every corner on the drawn core and the stretch
at tt on transistors. The stretch row itself judges the model, which is not
built. The level sweep on the schematic (make im3-levels) puts the fitted
intercept at tt at +3.4 dBm with Cp and +1.7 dBm without, below the one-level
figure, because the IM3 product's slope departs from 3 between -35 and
-25 dBm per tone (2.71 and 3.60 with Cp) and lies within 0.13 of 3 from -25
to -15 dBm. The cause of the low-level departure was not settled; at
-35 dBm the product is near 1 uV, close to what reltol of 1e-4 resolves.
The Cp sweep on the schematic (make cp-sweep) gives the best OIP3 at 0.5 pF
(+2.4 dBm against +0.8 dBm at 0.15 pF), but gain falls to 2.6 dB at tt
there, which by the same spread between corners would leave about 1.7 dB
at ss_cold on the drawn core, below the 2 dB target,
so Cp stays at 0.15 pF.

1.19 Sequencer core narrower than the power grid
------------------------------------------------

The first floorplan of the sequencer was sized by a core utilization of
45 %, which gave a core 53.28 um wide. The platform's stock grid places its
TopMetal1 straps 13.6 um into the core with 40 um of total strap width, so
pdngen stopped with PDN-0185 before placement. The die is now fixed at
96 um by 96 um with a core of 126 sites by 16 rows (60.48 um by 60.48 um),
which the grid fits and the cells fill to about 40 %.

1.20 Model IM3 from the sampled LO sign
---------------------------------------

The first model bench at tt gave the model an IM3 of -56.1 dBc at both 1 MHz
and 20 MHz spacing, where its own cubic gives -71.1 dBc, and a scratch run of
the model with a3 set to 0 still showed it. The LO sign, sampled every
5 ps, repeats every 10 ns, so its harmonics alias onto a 100 MHz grid. The
alias at 5.3 GHz lies at -58 dBc and mixes the 5.201 GHz tone onto 99 MHz,
the IM3 bin. The sign is now averaged over each step, with the zero
crossing placed by linear interpolation, and its fundamental is scaled back
to that of a square wave. The alias at 5.3 GHz then falls to about
-112 dBc, and the model's IM3 at tt lies within 0.01 dB of the cubic
(-71.07 dBc against -71.08 dBc).

1.21 Model IF scale
-------------------

The model first formed v_if as r_if times the differential current
i_p - i_n, with r_if the differential resistance 2 RL || 1 kohm. Each load
carries one side's current, so the differential IF is r_if times half that
current, and a fit to the first form returns half the transconductance of
an input device. The model now uses r_if / 2, and the fit at tt gives a1 of
26.3 mS at 2.62 mA, near the 29.0 mS of gm at 2.35 mA in the operating
point of the gain budget of that revision.

1.22 Model cubic fitted to compression
--------------------------------------

The first fit took a3 from the single-tone compression between -40 and
-10 dBm. The model then read an IIP3 of +4.6 dBm at ss_cold at the
specification's tones, where the transistors give +0.5 dBm (make
im3-corners), and a scratch copy with the core current halved kept the
model at +9.9 dBm while its transistors gave -5.1 dBm at 20 MHz spacing. The
quad's IM3 hardly shows in a single tone, so the iip3 row could pass a
circuit whose linearity had failed. The size of a3 now comes from the
transistors' two-tone at 20 MHz spacing, the shortest the bench can run,
and compression gives only its sign. At every recorded corner that IM3 is
at or above the one at the specification's tones, so the model errs low.
The compression fit is still printed (a3_compression_ms_per_v2,
iip3_compression_dbm) beside the model's own compression
(compression_model_db), so the gap stays visible in every run.

1.23 IM3 near the simulation's floor at tt
------------------------------------------

At tt the IM3 products of the im3 bench lie only 2 dB above the largest
other bin between 95 and 106 MHz (-107.9 dBV against -109.9 dBV), while at
ss_cold they lie 6.6 dB above it and at ff_hot 12 dB. Runs of the CI deck
at tt with the largest step changed gave the IM3 below, all with
Cp, on the extracted core, gear integration and reltol 1e-4. The ss_cold
deck of the corner record was run once more at 2.5 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - IM3 (dBc)
     - IIP3 (dBm)
     - CPU (s)
   * - tt
     - 2.5 ps
     - -72.7
     - +6.3
     - 799
   * - tt
     - 5 ps (CI)
     - -74.5
     - +7.2
     - 1032
   * - tt
     - 10 ps
     - -69.7
     - +4.9
     - 918
   * - tt
     - 20 ps
     - -69.8
     - +4.9
     - 904
   * - ss_cold
     - 2.5 ps
     - -61.4
     - +0.7
     - 699
   * - ss_cold
     - 5 ps (record)
     - -61.1
     - +0.5
     -

The tt figure therefore moves by about 5 dB with the step and is a
floor-limited reading, good to about +5 to +7 dBm of IIP3. The ss_cold
figure, which sets the worst corner, moves by 0.3 dB between 5 and 2.5 ps.
The CPU seconds of the 5 ps run come from the CI run with every core busy,
the others from runs with two to six cores busy, so they compare only
roughly.

1.24 Run time of the im3 bench
------------------------------

The plan capped one im3 run at 360 s of CPU for a 100 ns window at 10 MHz
spacing. The specification's tones need a 1 us window, ten times longer,
and the runs of section 1.23 show that the step is set by the truncation
error at the LO and RF edges, not by the largest step: 10 and 20 ps saved
about 10 % of the CPU time and cost up to 5 dB of IM3 accuracy, and 2.5 ps
cost no more than 5 ps. No attempt came within a factor of 2 of the cap,
so the bench keeps its 5 ps step and a run limit of 90 minutes, and the
cap stays unmet with its best figure in the pending list.

1.25 Self-test margin at the hot low-supply crossings
-----------------------------------------------------

After the core resize the IF at RF -30 dBm fell by about 2.3 dB. The
detector chain then gave 22.4 and 23.3 mV for a 19 mV IF at ss, 85 C,
1.08 V and ff, 85 C, 1.08 V (crossings record of the previous revision), and
26.4 and 27.5 mV for the IF of those crossings, only 10.4 and 11.5 mV above
the 16 mV threshold. The self-test budget asks for 15 mV.

Longer load resistors in the IF gain stage were tried first and bought
little. Each output of the stage drives the gates of two quad devices
(15u / 1.5u in weak inversion, about 0.1 pF each with their gate-to-bulk
part), so the 5.2 kohm loads already set a pole near 150 MHz. The drop
across the loads is largest hot with bcs resistors, and at ff, 85 C, 1.08 V
the lower pair M5, M6 had only 28 mV of Vds above its saturation voltage.
The table gives scratch runs of the detector alone at ss, 85 C, 1.08 V
(gain and detector output) and at ff, 85 C, 1.08 V (headroom), on the
schematic, with the decks not kept. The last row is the built netlist, with
its detector output from make crossings. A negative headroom means triode.

.. list-table::
   :header-rows: 1

   * - Gain stage
     - Gain at 100 MHz
     - Detector, IF 19 mV (mV)
     - M5 Vds above saturation (mV)
   * - first cut: five tail units, M1 and M2 24u, loads 40u
     - 2.50
     - 22.4
     - +28
   * - loads 52u
     - 2.77
     - 27.4
     - -47
   * - loads 67u, PMOS sources returning 20 uA a side
     - 2.83
     - 28.7
     - +39
   * - built: eight tail units, M1 and M2 36u, PMOS sources returning 30 uA
       a side, loads 40u
     - 3.19
     - 35.9
     - +39

In the built stage the tail carries eight units (160 uA), M1 and M2 keep
their current density at 36u with nine fingers, and MP5 and MP6 (96u / 2u,
1.5 times the mirror diode MP1) return 30 uA to each output. The loads
still carry about 50 uA, so the drop, the output common mode and the pole
stay where they were while gm rises by about 1.6. The detector draws 60 uA
more from vdda.

The table below compares the stage before and after at each corner and
crossing. The gain is amp_p - amp_n over if_p - if_n and the IF pin load is
the imaginary part of the pin current at 100 MHz, both from an AC run of
the detector and bias_gen alone (scratch deck, schematic). The detector
output is from the detector_chain bench at 19 mV (signoff sim at tt,
ss_cold and ff_hot, and make crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 20 MHz
     - Gain at 100 MHz
     - IF pin load (fF)
     - Detector, IF 19 mV (mV)
   * - tt
     - 3.26 to 4.29
     - 2.79 to 3.57
     - 72 to 107
     - 36.6 to 58.6
   * - ss_cold
     - 3.12 to 4.21
     - 2.63 to 3.37
     - 67 to 99
     - 40.8 to 61.5
   * - ff_hot
     - 3.25 to 4.16
     - 2.82 to 3.58
     - 77 to 115
     - 29.2 to 46.6
   * - ss, 85 C, 1.08 V, wcs
     - 2.97 to 3.89
     - 2.50 to 3.19
     - 69 to 102
     - 22.4 to 35.9
   * - ff, 85 C, 1.08 V, bcs
     - 2.97 to 3.80
     - 2.60 to 3.29
     - 76 to 114
     - 23.3 to 37.0
   * - ff, -40 C, 1.32 V, wcs
     - 3.77 to 5.03
     - 3.11 to 4.00
     - 74 to 110
     - 66.2 to 99.6

The IF pin load stays below the 0.15 pF of the budget. In the same AC runs
the smallest margins of Vds over the saturation voltage are 39 mV for M5 at
ff, 85 C, 1.08 V, 27 mV for MP5 at ss_cold, where the drop across the loads
is smallest, and 47 mV for the tail units at ss_cold and ss, 85 C, 1.08 V.
The outputs of the stage sit at 0.78 V or more at 1.08 V.

The detector_chain bench keeps its 19 mV IF, because ss_cold still gives
19.04 mV (make crossings). The weakest detector output for that IF is
35.9 mV at ss, 85 C, 1.08 V, so the threshold (thr_diff in the detector_chain and selftest
benches) moved from 16 mV to 18 mV, half of it. With the IF of the hot
crossings (conversion if_mv of 20.45 and 20.58 mV, rounded down to 20.4 and
20.5 mV) the detector gives 42.5 mV at ff, 85 C, 1.08 V and 41.6 mV at ss,
85 C, 1.08 V, which is 24.5 and 23.6 mV above the threshold. Without IF it
lies 18.0 mV below (make crossings).

The larger gain also raises the detector's own offset. The 16 samples at
tt give det_off_mv with a sigma of 4.70 mV (-8.3 to +9.7 mV), against
3.25 mV (-5.6 to +5.7 mV) for the first cut with the same seeds (a scratch
run with the first-cut netlist). With the comparator's 3.0 mV (section 1.10)
the combined 3 sigma is 16.7 mV, against 13.3 mV before, and the margins of
about 18 mV at the weakest crossing stay beyond it. Every one of the 16
samples at tt, ss_cold and ff_hot decides 4 of 4 with IF and 0 of 4 without.

The whole self-test on the extracted core (signoff sim of the selftest
bench at tt, ss_cold and ff_hot, with rf_on 1 and 0) gives the results in
the table. With RF the on margin is det minus threshold before the strobes
with the bias on, and the off margin the same with the bias off. Without RF
both margins are -18.0 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - pass, RF -30 dBm
     - margin_on_mv
     - margin_off_mv
     - pass, no RF
     - Before, with RF (mV)
   * - tt
     - 1
     - +53.1
     - -17.9
     - 0
     - +28.2, -15.9
   * - ss_cold
     - 1
     - +36.6
     - -17.8
     - 0
     - +19.3, -15.8
   * - ff_hot
     - 1
     - +45.3
     - -18.0
     - 0
     - +23.6, -16.0

The figures before are those of the CI run of the previous revision.

1.26 Self-test run time
-----------------------

One run of the selftest bench took about 670 CPU seconds on the extracted
core, against the 300 s cap of the CPU budget. The figures below are
ngspice's total analysis time (user CPU seconds, ``rusage time`` in the
run's log) with the accepted time points, all at tt with rf_on 1 on the
raised detector of section 1.25. The machine was shared during these runs,
so the same time points took between 601 and 667 s, and the time points are
the steadier measure of cost.

The step is set by the truncation error on the 5.1 GHz LO and the 5.2 GHz
RF. The self-test waveform of the previous revision (every time point of
its tt run) stepped at about 2.4 ps with the transconductor on and 3.2 ps
with it off (99 % of steps below 5.2 ps), so
the 10 ps largest step never binds. ngspice also lowers trtol from 7 to 1
because the sequencer is an XSPICE device. The table lists the attempts.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU (s)
     - Accepted time points
     - margin_on_mv
     - margin_off_mv
   * - first bench: test_en at 30 ns, run to 780 ns, waveform table at every
       time point (about 293,000 rows)
     - 666
     - 292,635
     - +53.06
     - -17.92
   * - 1: test_en at 10 ns, done read at 715 ns, run to 720 ns, waveform
       table on a 0.5 ns grid (1,441 rows)
     - 601
     - 267,547
     - +53.06
     - -17.92
   * - 2: as 1, largest step 20 ps
     - 668
     - 267,537
     - +53.06
     - -17.92
   * - 3: as 1, trtol 7 (``set xtrtol=7``)
     - 366
     - 145,945
     - +52.08
     - -17.92
   * - 4: as 1, KLU in place of SPARSE
     - 603
     - 267,509
     - +53.06
     - -17.92

Attempt 1 is kept. It removes 9 % of the time points and changes neither
margin by more than 0.01 mV. A 20 ps largest step leaves the time points
unchanged, as the step statistics predict. trtol 7 moves the on margin by
0.98 mV and still takes 366 s, so it is not used. KLU gives no gain,
because the device evaluation of the PSP models, not the matrix solve,
takes the time. In the six runs of section 1.25 the kept bench took 569 to
667 s (241,751 to 267,547 time points), about twice the cap, so it stands
in the pending list.

1.27 IF amplitude drifting in the DFT windows
---------------------------------------------

The receive benches opened their windows at 20 ns, and a single tone showed
bins beside the 100 MHz tone at -55 dBc at ss_cold and -63 dBc at tt at
every level. A 300 ns run of the conversion deck, read in 10 ns slices
(scratch decks, not kept), found the cause. When the LO and RF start at
t = 0 the DC of the RF gates steps up by 2.6 mV at ss_cold and 1.4 mV at
tt, and it relaxes through the 2 kohm gate bias resistors into vb_gm, which
itself moves by about 1 mV, with a time constant near 15 ns. M1's current
and the IF amplitude follow it down (19.34 to 18.97 mV at ss_cold, 21.48
to 21.21 mV at tt). The amplitude is within 0.1 % of its final value from
60 ns and within 0.05 % from about 70 ns. vb_lo keeps drifting for more
than 300 ns but moves the IF amplitude by less than 0.05 %.

The same runs give the floor beside the tone for each lead-in. With a
50 ns window the bins at 20 MHz from the tone read -55.0, -64.3, -74.5,
-87.0 and -90.8 dBc at ss_cold for lead-ins of 20, 40, 60, 80 and 100 ns,
and -63.2, -74.3, -88.0, -97.3 and -98.3 dBc at tt.

A shorter gate time constant would need a smaller bias resistor or
coupling capacitor, and both cost RF level at the gates, where the worst
corner has little gain to spare. The windows move instead. Conversion,
feedthrough and ripple open at 60 ns, and the two-tone benches at 100 ns,
because their IM3 must stand clear of a floor near -64 dBc. Every bench
that reads a product from a bin prints the floor of those bins and fails
where the floor is less than 10 dB below the product at the row's limit.
Ripple and IM3 take the floor from a run without the product (no ripple,
one tone). Feedthrough takes it from the bins on either side of 5.1 GHz
in its own run, because the LO cannot be removed.

1.28 A second transient in a co-simulated deck
----------------------------------------------

The ripple floor was first taken from a second ``tran`` after
``alterparam ripple = 0`` and ``reset`` in the same deck. The Icarus
co-simulation cannot be started twice (section 1.2), so the second run got
a sequencer with no ports and made no progress in 20 minutes. The ripple
bench is now a command bench (benches/ripple.py) that runs the deck and a
copy without ripple side by side.

1.29 Core current, load and IF shunt cap for the balun's room
-------------------------------------------------------------

The macro drew 6.86 mW at tt, and the LO balun planned for the next
revision needs about 4 mW inside the 10 mW limit. The core current was
lowered for a macro of at most 6.0 mW at tt. The targets were at least
2 dB of conversion gain and at least 0 dBm of IIP3 (transistors, the
specification's tones) at every corner on the extracted core, and a worst
LO feedthrough sample of -30 dBc. The core current is set by the finger
count of MP4 in bias_gen, which feeds the 1/16 replica of M1. Every figure
below is from signoff sim of the extracted core with the receive decks of
that attempt (conversion at the three corners, feedthrough over 16 samples
at tt, im3 at ss_cold with a 1 us window from 100 ns).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt power (mW)
     - cg_db tt / ss_cold / ff_hot (dB)
     - Worst feedthrough (dBc)
     - IIP3 ss_cold (dBm)
   * - before: MP4 30 fingers, RL 4u / 1.3u, CIF 14u, Cp 10u
     - 6.86
     - 3.53 / 2.58 / 3.82
     - -24.9
     - +0.5 (window from 20 ns)
   * - 1: MP4 26 fingers, CIF 26u
     - 6.08
     - 2.89 / 1.87 / 3.39
     -
     -
   * - 2: MP4 25 fingers, RL 4u / 1.5u, CIF 26u
     - 5.87
     - 3.51 / 2.49 / 4.02
     - -30.5
     -
   * - 3: as 2, CIF 30u
     -
     -
     -
     - -0.95
   * - 4: as 3 on the redrawn wiring and the drawn input network, RL
       8u / 3.27u, Cp 12u
     - 5.85
     - 3.00 / 1.96 / 3.54
     -
     - -0.67
   * - kept: as 4 with Cp 10u
     - 5.84
     - 3.05 / 2.02 / 3.57
     - see the CI run
     - see make im3-corners

Lower current cost gain in attempt 1, because gm falls with the current.
The loads then grew by about 13 % so that RL times the current, and with
it the headroom, stayed as it was. IIP3 at ss_cold fell by about 1.4 dB
for 15 % less current, which matches the quad as the source of IM3
(section 1.16): its IM3 follows the RF current over the quad's DC current.
A larger Cp (attempt 4) bought 0.3 dB of IIP3 for 0.4 dB of gain at
ss_cold, because the transconductor is not where the IM3 comes from, and
it took the worst-corner gain under 2 dB. Cp went back to 0.15 pF. The
redrawn wiring and the drawn input network cost about 0.4 dB of gain
between them (sections 1.30 and 1.31). The kept design meets the power
target and the worst-corner gain target of 2 dB (2.02 dB at ss_cold). It
misses the typical gain target of 4 dB on the drawn core (3.05 dB, against
4.32 dB on the schematic) and the 0 dBm IIP3 target at ss_cold. Both stay
in the pending list with their best figures. The specification's limits
are 0 dB and -3 dBm.

The IF shunt capacitor went from 0.3 to 1.4 pF (30u x 30u). At 5.1 GHz the
IF node is set by its capacitance, so the LO residue falls with it, while
the IF pole moves from about 1 GHz to about 0.45 GHz and costs about
0.2 dB at 100 MHz.

1.30 Single cuts on milliamp risers
-----------------------------------

The first core wiring had one Via2 and one Via3 on each 0.6 um Metal3
riser and 0.8 um Metal4 buses carrying up to 7.9 mA at ff_hot. The
project's current and resistance check found 80 cuts and 22 lines over
their limits (worst 983 % and 491 %) and 20 ohm from each load to its
drains. The risers now have via arrays over their whole overlap with the
straps and buses, risers are 1 to 5.1 um wide, and the buses are wide
(vdda 7 um, IF 8 um, sources 8 um). The kit's rppd of 4 um width has 11
contacts and 9 Via1 on each head (119 % and 109 % of their limits at
ff_hot, and 1 ohm of Via1 alone), so the loads are now 8 um wide with 23
contacts and 19 Via1 a head. The coil pins moved to the middle of the
source buses, where the path from the bus end alone was about 0.5 ohm.
Risers of one net landing from above and below first merged on a bus and
shared their cuts in the check, so they now land on opposite halves of the
bus, and the check fails if one riser holds two labels. A scratch copy of
the extraction with each path's resistance in series moved M1's current at
tt by 1.8 % (2.617 to 2.571 mA) and the IF common mode by 1 mV, against
2.62 to 2.25 mA and 44 mV for the first wiring.

1.31 Drawing the input network
------------------------------

Magic's cap_cmim generator stops at 30 um a side, so the 52 um RF coupling
caps need ``wmax 75 lmax 75``, inside the kit's MIM.g area rule. LVS
compares which plate of a MIM is which, so the schematic's caps were
turned to put the bottom plate on the pin side, as the drawing has it. A
substrate stub placed from Magic's bounding box of the rppd cell, which is
0.28 um larger than its ring, stopped 0.05 um short of the ring (M1.b),
and one extraction ran for more than 13 CPU minutes on that gap. The stubs
now take the ring's position from its label.

1.32 Model fit on a settled two-tone
------------------------------------

The first settled fit read its two-tone at -34 and -26 dBm per tone. At tt
the -34 dBm reading stood only 14 dB over its floor, its products lay 25 to
39 degrees off a memoryless cubic, and IM3 rose 2.74 dB per dB. The levels
moved to -32 and -24 dBm, which lie on either side of the -30 dBm check,
and the slope then read 2.97 to 3.26 at the three corners (model bench on
the previous core). The slope is held within 0.4 of 3, the most that a
floor 16 dB under the product, the least found, can move it over 8 dB.
On the core with the lower current the single-tone floor at ff_hot rose
from -96 to -85.5 dBc, the -32 dBm reading then stood only 10.5 dB above
it, and the CI run read a slope of 2.57 and stopped the bench at ff_hot.
The levels moved up to -28 and -20 dBm, where IM3 stands 18 dB or more
above its floor at every corner and the slope reads 2.98 at ff_hot and at
ss_cold (signoff sim of the model bench at those corners).

The cubic's sign was first taken from products within 60 degrees of 0 or
180 degrees. At ss_cold the settled products lie 122 to 126 degrees from
the expanding phase at both levels, so that rule failed, and the sign is
now taken within 75 degrees, with compression having to agree. The
transistors at ss_cold therefore keep some memory at the 20 MHz envelope.
Its path was not looked for.

The model's own floors, near -250 dBc, differed by 10.9 dB between Icarus
and Verilator, which is rounding, and broke the 0.01 dB agreement between
the simulators. The floors are left out of that check and each is held
10 dB under the product at the limit. Verilator stopped on a delay taken
from a plusarg (ZERODLY), so the testbench raises test_en on a falling
clock edge, and it read a comment that began with its own name as a pragma
(BADVLTPRAGMA), which was reworded.

1.33 Planted model fault after the refit
----------------------------------------

The fault replica_sized_as_m1 (MN5 at M1's own size, so each input device
runs in weak inversion) took the model's IIP3 to -8.6 dBm at ss_cold with
the fit at -32 and -24 dBm on the previous core. With the fit at -28 and
-20 dBm (section 1.32) the clean-clone CI run read IM3 under this fault
rising 2.57 dB per dB at ss_cold, outside the bench's 3 +- 0.4, so the
bench stopped without a figure and signoff could not count the row as
moved from pass to fail. Two other slips were run on scratch copies with
the model bench at the three corners. MN5 drawn at an eighth of M1 in
place of a sixteenth halves the core current, and the products of its
settled two-tone lie 91 to 103 degrees from the phase of either sign at tt
and ss_cold, so the bench stops on the sign. RLO, the resistor under the
vb_lo replica, drawn 19 um long in place of 69 um lowers vb_lo, and
through the replica stack of vb_gm the core current rises (2.03 mA at
ss_cold), so IIP3 improves to +0.82 dBm. The fault therefore stands open
in the pending list. The bench's slope and sign checks were not loosened
to let a fault through. With the model fitted from block runs the fault is
caught (section 1.35).

1.34 Model fitted from block runs
---------------------------------

The model of the previous revision took a1 from the macro's own gain at
-40 dBm and inverted the same IF chain that the model applies, so its gain
at -30 dBm matched the macro by construction. The bench now fits each part
from a run of that part alone at the same corner (model chapter,
section 2), and the whole macro only judges the result.

The block cascade puts the model's IIP3 4.18 dB under the transistors' at
tt (+1.77 against +5.96 dBm at the specification's tones), 3.04 dB under
at ff_hot and 1.64 dB over at ss_cold (make linearity, from the records
of make model and make im3-corners). The quad runs are fed purely
differential RF currents, while the driven transconductor pair also
delivers a common-mode current at f2 - f1 that modulates the quad's
sources (-34.6 dBc at tt against -52.6 dBc in the injected runs, read in
one comparison run on a scratch copy that is not kept as a record). The
model keeps this difference, which the linearity record and the model
chapter (section 4.2) give with its cause, because fitting the quad to the
macro's own products would bring back the circular fit. The gain agrees
within 0.14 dB at every corner (0.01, 0.06 and 0.14 dB at tt, ss_cold and
ff_hot, make model), and the gain change from -30 to -10 dBm within
0.38 dB.

1.35 Planted model fault caught by compression
----------------------------------------------

Under the fault replica_sized_as_m1 the block fit no longer stops (slope
error 0.09 at tt and 0.10 at ss_cold, no sign conflicts), but the model's
figures stay inside their limits. Its IIP3 is -1.13 dBm at tt and
-2.89 dBm at ss_cold, above the -3 dBm limit, and its gain agrees with the
macro's within 0.74 dB. What moves is the gain change with level. The
macro expands 2.45 dB from -30 to -10 dBm at tt and 4.40 dB at ss_cold,
where the model expands 0.63 and 0.67 dB, because a cubic fitted at -28 and
-20 dBm can't follow a transconductor in weak inversion over 20 dB. The
bench therefore prints the worst difference of the two gain changes, and
the project's row model_compression holds it within 1 dB at every corner.
Without the fault the difference is 0.36 dB at tt and 0.38 dB at ss_cold.
These runs were made with signoff sim on scratch copies of the project,
with and without the patch.

1.36 CI run time
----------------

CI aims at 25 minutes alone on 8 cores, so that the balun configuration
can follow within 30. A clean clone of revision c5405cf ran .ci/run alone
in 55 min 34 s with 23,780 CPU seconds, every configuration giving
SIGNOFF PASS. A second clean-clone run, of revision 5a41ed7 with the same
benches, took 60 min 0 s with 26,016 CPU seconds, also alone, so the run
time varies by about 8 % between runs. The CPU seconds of each bench were read once a second from
/proc during that run, and the table below sets the benches that exceed
the plan's cap a run beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - Plan's cap (s)
   * - selftest
     - 6
     - 981
     - 300
   * - model, rows and fault
     - 3 and 3
     - 1038 and 1321
     - 360
   * - ripple
     - 19
     - 288
     - 120
   * - feedthrough
     - 16
     - 131
     - 90
   * - detector_chain
     - 22
     - 51
     - 30
   * - conversion
     - 3
     - 159
     - 120

These six benches take about 22,000 of the 23,780 CPU seconds, which on
8 cores is at least 46 minutes however the runs are packed. The wall time
therefore follows the cost of the decks, not the order of the runs. Three
changes were tried, each measured. The im3 bench's report in CI moved to a
settled two-tone at 20 MHz spacing over 50 ns, which took its three decks
from about 2,600 to 750 CPU seconds, and ripple reads its floor from empty
bins of its own run in place of a copy beside each sample. The three
sign-off configurations now run beside one another and beside the tests
and the rule check, which takes the drawn blocks' runs (about 1.5 minutes
in the run before) and the tests (about 2 minutes) off the critical path. The self-test deck was tried at
a larger step, with trtol 7 and with KLU (section 1.26), and only trtol 7
saved time, at 1 mV of margin, so it is not used. The run stays at
55.6 minutes and stands in the pending list. The next step is the cost of
each deck against its cap, where ngspice's reltol of 1e-4 for every bench
and the extracted core's wiring capacitance are the first suspects; neither
was tried here.
