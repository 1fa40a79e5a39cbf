# coe-downmixer-5g2

coe-downmixer-5g2 is a 5.2 GHz double-balanced down-conversion mixer macro
for the 5 GHz WLAN receiver of a radio SoC, on IHP SG13G2 sg13_lv devices at
1.08 to 1.32 V and -40 to 85 C. A 5.1 GHz LO at 0 dBm converts the
differential RF input from the LNA to a differential 100 MHz IF, which
drives a 1 kohm, 0.5 pF load. The transconductor is an inductively
degenerated NMOS pair with a cap_cmim capacitor Cp across gate and source of
each device, and a switching quad commutates its current into rppd loads. A
constant-gm bias with start-up feeds every block, and its transconductor
bias has an enable. For production test, a power detector on the IF and a
StrongARM comparator judge the IF against a tester threshold, run by a
SystemVerilog sequencer at 50 MHz. The Gilbert core and the input network
are drawn in Magic, and every receive figure comes from their extracted
layouts. A real-number SystemVerilog model of the macro, fitted at each
corner from block runs on transistors, runs in Icarus and Verilator for
chip-level simulation.

## 1. Block diagram

The signal path and the test loop are shown below.

```
 rf_p/n --> input_network --rf_gp/gn--> gilbert_core --if_p/n--+--> IF load 1 kohm || 0.5 pF
 lo_p/n --> input_network --lo_gp/gn-->      |  src_p/n        |
              ^ vb_gm   ^ vb_lo          coil x2 (Q 10)        +--> power_detector --det_p/n--+
              |         |                                                                     v
           bias_gen <-- gm_en <------ sequencer <-- cmp_out <-- strongarm <-- thr_p/n (tester)
              |                        ^     |                     ^
              +-- vb_det               |     +-- cmp_clk ----------+
                                clk, rst_n, test_en          pass, done
```

## 2. Results

The figures come from ngspice on transistors: the drawn gilbert_core and
input_network from their Magic extractions (capacitance only, the core's
parallel fingers merged), the other leaves from their xschem schematics with
estimated wire loads, the SPICE levels above them, and the sequencer in
Icarus through d_cosim. The IIP3 rows of the specification are judged on the
real-number model, fitted at each corner from block runs of that same
macro, and those figures say so. The datasheet (doc/datasheet.rst) gives the
same figures with their sources.

The table gives the main figures of the whole macro at each corner. They
come from one clean-clone CI run of revision c5405cf, alone on the
machine, whose circuits, benches and model are those of this revision
(later revisions changed only the documents). The 16 gating rows of the
specification and the 9 rows of the project's own were met, and its three
other rows were printed (the stretch of +3 dBm IIP3 at tt, missed on the
model, and IM3 with and without Cp). Every planted fault was caught, and
each of the three configurations gave SIGNOFF PASS.
Every window that a figure is read from opens after the RF gates' bias has
settled (60 ns for one tone, 100 ns for two), and every product read from a
bin is printed beside a floor, read from a run without the product or from
bins of the same run that no product reaches.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, cg_db (dB) | at least 0 | 3.05 | 2.02 | 3.57 | conversion |
| Gain from the RF pins, cg_pin_db (dB) | information | 0.93 | 0.21 | 1.20 | conversion |
| IF amplitude at RF -30 dBm (mV peak) | | 20.1 | 17.8 | 21.3 | conversion |
| M1 drain current in the transient (mA) | | 2.21 | 1.38 | 3.32 | conversion |
| IF common mode (V) | | 0.944 | 0.907 | 0.971 | conversion |
| Supply power (mW) | at most 10 at tt | 5.84 | 3.26 | 9.64 | conversion |
| IIP3, model, 5.200 and 5.201 GHz (dBm) | at least -3 | +1.77 | +1.32 | +3.65 | model |
| Model gain minus transistor gain (dB) | at most 1 | 0.014 | 0.061 | 0.140 | model |
| Model minus macro, gain change from -30 to -10 dBm (dB) | at most 1 (project) | 0.36 | 0.38 | 0.15 | model |
| IM3 at -30 dBm per tone, 5.200 and 5.220 GHz, with Cp (dBc) | printed | -71.3 | | | im3 |
| IM3 at -30 dBm per tone, 5.200 and 5.220 GHz, without Cp (dBc) | printed | -70.3 | | | im3 |
| IM3 bins with one tone, the floor (dBc) | at most -64 | -97.1 | | | im3 |
| LO feedthrough, worst of 16 samples (dBc) | at most -20 | -30.8 | | | feedthrough |
| Bins beside 5.1 GHz, the floor, worst sample (dBc) | at most -30 | -106.2 | | | feedthrough |
| Ripple sideband (dBc) | at most -30 | -51.1 | -49.2 | -50.9 | ripple |
| Empty bins 10 MHz beside the sidebands, the floor (dBc) | at most -40 | -84.4 | -73.3 | -88.6 | ripple |
| Ripple sideband, worst of 16 samples (dBc) | at most -30 | -50.7 | | | ripple |
| Reference current settling within 5 %, later of a 50 ns and a 1 ms ramp (us) | at most 2 | 0.02 | 0.22 | 0.05 | startup |
| Reference current (uA) | within 20 % of design | 22.6 | 14.0 | 33.7 | startup |
| Transconductor gates off, gm_off_ns (ns) | | 28.2 | 35.1 | 23.9 | startup |
| Transconductor gates on, gm_on_ns (ns) | | 55.2 | 92.8 | 36.1 | startup |
| Self-test pass bit, RF -30 dBm | 1 | 1 | 1 | 1 | selftest |
| Self-test pass bit, no RF | 0 | 0 | 0 | 0 | selftest |
| Detector minus threshold, RF on (mV) | at least +15 | +46.2 | +31.8 | +41.6 | selftest |
| Detector minus threshold, bias off (mV) | at most -15 | -17.9 | -17.8 | -18.0 | selftest |
| Comparator decisions, 16 samples and both threshold levels | all right | all right | all right | all right | detector_chain |

The whole self-test under mismatch (`make selftest-mismatch`, 16 samples at
tt with RF and 16 without, doc/records/selftest_mismatch.txt) decides right
in every sample. With RF every sample passes, with the detector 35.2 to
54.4 mV above the threshold in the bias-on strobes and 13.2 to 23.1 mV
below it with the bias off; three samples lie inside the plan's 15 mV
there (-13.2, -13.3 and -14.8 mV). Without RF no sample passes (margins
-13.2 to -23.8 mV). Samples 3 to 6 with RF stopped at the 60-minute run
limit while the machine was overloaded by the other records, and were run
again with ngspice from their own run folders
(doc/records/selftest_mismatch_rerun.txt).

The logic of the same run is given below.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Failed checks of the self-checking bench around the model | 0 | 0 | sequencer |
| Unknown outputs after reset (Icarus from unknown registers, Verilator from zero) | 0 | 0 | sequencer |
| Setup slack at the slow and fast corners, 5 % derate, 50 MHz (ns) | at least 0 | +4.17 | flow |
| Hold slack at the slow and fast corners, 5 % derate (ns) | at least 0 | +0.10 | flow |
| Router violations | 0 | 0 | flow |

All four planted faults were caught: startup_cut (bias_startup),
off_strobe_bias_on (sequencer_bench), replica_sized_as_m1
(model_compression) and, in the drawn core's configuration,
quad_drain_swapped (LVS). Under replica_sized_as_m1 the input devices run
in weak inversion and the macro's gain expands with level, which a cubic
fitted at -28 and -20 dBm cannot follow to -10 dBm (design notes,
section 1.35).

Supply power is limited at tt only. The core current was lowered by 16 %
from the previous revision (2.62 to 2.21 mA a device at tt), so that the
macro draws at most 6.0 mW at tt and leaves room for the on-chip LO balun of
the next revision, and the loads grew by 13 % to hold the gain (design
notes, section 1.29). The IF shunt capacitor grew from 0.3 to 1.4 pF, which
took the worst LO feedthrough sample from -24.9 to -30.8 dBc.

The table below gives the linearity at the specification's tones (5.200 and
5.201 GHz, -30 dBm per tone, 1 us window from 100 ns) on the extracted core
and input network, from the recorded run `make im3-corners`
(doc/records/im3_corners.txt). IIP3 is referred to the available RF power
per tone, OIP3 to the IF tone's power in the 1 kohm load, and the floor is
the IM3 bins of a run with one tone.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IM3 with Cp (dBc) | -71.9 | -59.4 | -73.4 |
| IIP3 with Cp (dBm) | +5.96 | -0.32 | +6.69 |
| OIP3 with Cp (dBm) | -1.0 | -8.3 | +0.3 |
| Conversion gain in the two-tone, with Cp (dB) | 3.04 | 2.00 | 3.56 |
| IM3 without Cp (dBc) | -71.1 | -58.3 | -74.4 |
| IIP3 without Cp (dBm) | +5.54 | -0.85 | +7.18 |
| OIP3 without Cp (dBm) | -0.9 | -8.3 | +1.2 |
| Conversion gain in the two-tone, without Cp (dB) | 3.59 | 2.56 | 4.06 |
| IM3 bins with one tone, the floor (dBc) | -98.4 | -90.8 | -94.2 |

The dominant IM3 comes from the quad, not from the transconductor, and it
falls with the ratio of the RF current to the quad's DC current (design
notes, section 1.16). Lowering the current therefore cost about 1.4 dB of
IIP3 at ss_cold, below the plan's 0 dBm target for the worst corner, which
stands in the open items (section 6), while the specification's limit of
-3 dBm is met. On the drawn core Cp of 0.15 pF buys 0.4 and 0.5 dB of IIP3 at tt and
ss_cold for 0.5 to 0.6 dB of gain, and costs 0.5 dB of IIP3 at ff_hot, so
at this sizing the technique buys little, because the quad sets the IM3. At
0.22 pF it bought 0.3 dB more at ss_cold for 0.4 dB less gain, so it stays
at 0.15 pF.

The IIP3 rows are judged on the real-number model. The model bench fits
each of its parameters at each corner from a run of that block alone on
transistors (the input network and transconductor, the quad and loads fed
by injected currents, the detector), takes the LO leakage from the worst
feedthrough sample, and runs the whole macro only to judge the model, in
gain at -30 dBm and in gain change to -10 dBm (model chapter). `make
linearity` (doc/records/linearity.txt) sets the model's IIP3 beside the
transistors' at the specification's tones:

| Corner | Transistors (dBm) | Model (dBm) | Model minus transistors (dB) |
|---|---|---|---|
| tt | +5.96 | +1.77 | -4.18 |
| ss_cold | -0.32 | +1.32 | +1.64 |
| ff_hot | +6.69 | +3.65 | -3.04 |

The block cascade does not reproduce the macro's IM3 to 1 dB. The quad's
runs are fed purely differential currents, while the driven pair in the
macro also carries a common-mode current at the beat frequency that
modulates the quad's sources. The record gives the cause in full. The
model is pessimistic at tt and ff_hot and optimistic by 1.64 dB at
ss_cold, where the transistors' -0.32 dBm is the figure to design with.
The specification's limit of -3 dBm is met on the model at every corner,
and its stretch of +3 dBm at tt is not (+1.77 dBm), which stands in the
open items.

The crossings of the specification's ranges were run once with each block's
shortest bench (`make crossings`, doc/records/crossings.txt), on the
extracted blocks of this revision. Every row was met at each of them.

| Crossing | cg_db (dB) | IF common mode (V) | M1 current (mA) | Supply (mW) | Detector, IF 19 mV (mV) | Decisions | Reference current settling within 5 % (us) |
|---|---|---|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.08 V, wcs) | 2.02 | 0.907 | 1.38 | 3.26 | 61.5 | 4 of 4 with IF, 0 without | 0.222 |
| ff_hot_low (ff, 85 C, 1.08 V, bcs) | 2.92 | 0.769 | 2.95 | 7.02 | 37.0 | 4 of 4 with IF, 0 without | 0.068 |
| ss_hot_low (ss, 85 C, 1.08 V, wcs) | 2.85 | 0.808 | 2.13 | 5.08 | 35.9 | 4 of 4 with IF, 0 without | 0.106 |
| ff_cold_wcs (ff, -40 C, 1.32 V, wcs) | 2.92 | 1.102 | 1.73 | 5.03 | 99.6 | 4 of 4 with IF, 0 without | 0.012 |

The IF common mode at ff_hot_low is 0.769 V, the lowest of all runs, above
the 0.75 V that the headroom budget asks for at 1.08 V. The self-test bench
was not run at the crossings, because it is not the shortest bench of any
block, so the self-test margin there comes from the detector chain. With
the IF of the two hot crossings (19.8 mV at ff_hot_low and 19.6 mV at
ss_hot_low) the detector lies 22.1 and 20.1 mV above the 18 mV threshold,
and 18.0 mV below it without IF.

## 3. Use

The macro needs ngspice with XSPICE and d_cosim, Icarus Verilog,
Verilator 5, xschem, Magic, KLayout with its Python module, Yosys and
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 PDK
under PDK_ROOT, and `signoff`, the sign-off tool that judges every row of
the specification and the drawn blocks' DRC, LVS and extraction. Two
commands do all the work on a fresh machine:

```
make          # netlists, sequencer, layouts, then the receive simulation at typical
make test     # everything from source, the tests, the own rule check, then signoff run, whole
```

`make test` runs `signoff run` on each configuration in signoff/: the macro
(downmixer.toml, kind models), the drawn core (gilbert_core.toml) and the
drawn input network (input_network.toml), both of kind analog with their
DRC, LVS, extraction and one row on the block alone. The three runs go side
by side with the tests and the rule check, each into its own log under
build/ci, and the logs are printed whole at the end, so each run still
ends with its one verdict line. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN
means that everything that failed is on the list of open items in
signoff/pending, which CI prints first. `.ci/run` installs what the run
needs and calls `make test`.

The runs below are too long for CI. Each writes a record under doc/records
that names its command and commit and keeps what signoff printed.

| Target | What it runs | Record |
|---|---|---|
| make crossings | startup, detector_chain and conversion at the four crossings | crossings.txt |
| make im3-blocks | the transconductor and the quad alone, two-tone | im3_blocks.txt |
| make im3-corners | the two-tone at tt, ss_cold and ff_hot, with and without Cp, with its floor | im3_corners.txt |
| make im3-levels | the two-tone from -35 to -15 dBm per tone at tt | im3_levels.txt |
| make cp-sweep | the two-tone at tt with Cp from 0 to 1.5 pF, and its plot | cp_sweep.txt |
| make model | the model bench at tt, ss_cold and ff_hot, one at a time | model_corners.txt |
| make linearity | the model's IIP3 beside the transistors', from the two records above, with the written cause of a difference over 1 dB | linearity.txt |
| make selftest-mismatch | the whole self-test with 16 mismatch samples at tt, with RF and without | selftest_mismatch.txt |
| make currents | the core's path currents in a driven transient at ff_hot | layout/gilbert_core_currents.txt |
| make budget | operating point, input network and IF terms, and conversion at tt, on the schematic and the drawn core | gain_budget.txt |

`make flow` runs the sequencer through the OpenROAD flow into build/flow,
as the flow bench of the sign-off run does. `make plots` draws the
datasheet's plots from the last whole sign-off run (make test) and the
records, and needs matplotlib, cairosvg and Pillow.

`make layout` draws the core and the input network (build/layout/*.gds,
never committed) and their pictures in doc/images. `make rules` measures
LU.b and the wide-metal spacing rule on both GDS files with the project's
own script (layout/check_rules.py), and on the core also every path's
current against the kit's limits and the resistance from each load to its
drains (at most 1 ohm) and from each source to its coil pin (at most
0.5 ohm), from the table that `make currents` writes. That table carries a
stamp of the core's cell in the netlist it was simulated from, and the
rule check refuses it for any other netlist, so a table written before the
core changed fails until `make currents` is run again.

## 4. Benches

Each bench is a plain ngspice deck in benches/ or a script that runs decks.
The table gives each bench's runs and CPU seconds in the clean-clone CI run
of section 2, alone on the 8 cores, beside the plan's cap for one run. The
CPU seconds were read once a second from /proc for every process working
in the run's folders, by a sampling script outside the project, so each
figure lies within about a second a process. A model run is the whole
bench at one corner, and an im3 run holds three decks side by side.

| Bench | Deck or script | Runs in CI | CPU s in all | CPU s a run | Plan's cap a run (s) |
|---|---|---|---|---|---|
| conversion | benches/conversion.sp | 3 | 476 | 159 | 120 |
| feedthrough | benches/feedthrough.sp | 16 samples | 2098 | 131 | 90 |
| ripple | benches/ripple.sp | 3 + 16 samples | 5468 | 288 | 120 |
| startup | benches/startup.sp | 3, and 3 under the planted fault | 12 and 11 | 4 | 30 |
| selftest | benches/selftest.sp | 6 | 5887 | 981 | 300 |
| detector_chain | benches/detector_chain.sp | 16 samples and 6 | 1112 | 51 | 30 |
| im3 | benches/im3.py (three decks side by side) | 1 | 750 | 250 a deck | 180 a deck |
| model | benches/model.py (block, macro and detector decks, four at a time, and the model) | 3, and 3 under the planted fault | 3114 and 3963 | 1038 and 1321 | 360 |
| sequencer | benches/sequencer.py (Icarus and Verilator) | 1, and 1 under the planted fault | 68 and 90 | 68 and 90 | 60 |
| flow | flow/run.sh (OpenROAD on two threads, then OpenSTA) | 1 | 61 | 61 | 300 |
| core (gilbert_core's row) | benches/core.sp | 3 | 180 | 60 | |
| input_network's row | benches/input_network.sp | 3 | 48 | 16 | |

The whole run took 55 min 34 s and 23,780 CPU seconds (user and system,
/usr/bin/time around .ci/run), against the 25 minutes that CI aims at. A
second clean-clone run alone, of revision 5a41ed7 with the same benches,
took 60 min 0 s and 26,016 CPU seconds. The
build, the tests and the rule check took the remaining 430 s or so. The
sign-off of the macro spent 2568 s on its rows and 754 s on its faults,
which run after the rows, and the two drawn blocks' configurations ran
beside it. Six benches exceed the plan's cap a run, the self-test and
the model bench by about three times, and their cost rather than the
packing sets the wall time (design notes, section 1.36). The figures
include the sharing of the cores, because the model and im3 benches run
more decks than signoff counts. A `signoff sim` of the model and selftest
benches at tt in the same clone, six processes on the eight cores, gave
958 CPU seconds for the model bench and about 825 for each self-test run.

## 5. Documents

The datasheet (doc/datasheet.rst) describes the macro for its users:
pins, operating conditions, the figures at each corner with their sources,
IM3 with and without Cp, the self-test, the model, the layout, the
verification summary and a comparison with the published design that the
Cp technique comes from. The other documents in doc/ are the gain budget,
the design review table (the faults found in the plan, in each reviewed
revision and while the blocks were built, with the test or run that covers
each), the design notes (the failures met in design with their fixes, and
the attempts on linearity, power and run time) and the model chapter (the
real-number model's equations, its fit, its figures at the corners and the
limits of its polynomial). doc/records holds the recorded runs, and
doc/images the datasheet's plots, made by `make plots`
(benches/measure/datasheet_plots.py), with the layouts' pictures from `make
layout` and the Cp sweep plot from `make cp-sweep`.

## 6. Open items

CI prints signoff/pending before it runs. It holds the items below, none
of them a row of the specification that fails.

- The plan's target of at least 0 dBm of IIP3 at the worst corner on
  transistors is missed by 0.3 dB (-0.32 dBm at ss_cold), after four
  recorded attempts at the core current, load, Cp and IF shunt cap. The
  specification's limit of -3 dBm is met on the transistors and on the
  model.
- The plan's target of at least 4 dB of conversion gain at tt is missed on
  the drawn core (3.05 dB, 4.32 dB on the schematic). The specification's
  limit of 0 dB is met at every corner.
- The specification's stretch of +3 dBm IIP3 at tt is missed on the model
  fitted from block runs (+1.77 dBm), while the transistors give +5.96 dBm.
- The detector chain rows still run at a 19 mV IF, while the weakest
  corner's IF is now 17.8 mV at ss_cold, where the detector's gain is
  highest. The hot low-supply crossings keep at least 20 mV of margin at
  their own IF.
- CI took 55.6 and 60.0 minutes in two runs alone on 8 cores, against the 25 minutes it aims
  at. The self-test, ripple and model benches cost two to three times the
  plan's cap a run (section 4).

The noise figure was not simulated, because ngspice has no periodic noise
analysis.
