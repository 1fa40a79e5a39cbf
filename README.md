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
SystemVerilog sequencer at 50 MHz. The Gilbert core is drawn in Magic, and
every receive figure comes from its extracted layout. A real-number
SystemVerilog model of the macro, fitted at each corner to the transistors,
runs in Icarus and Verilator for chip-level simulation.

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

The figures come from ngspice on transistors: the drawn gilbert_core from
its Magic extraction (capacitance only, parallel fingers merged), the other
leaves from their xschem schematics with estimated wire loads, the SPICE
levels above them, and the sequencer in Icarus through d_cosim. The IIP3
rows of the specification are judged on the real-number model, fitted at
each corner to that same macro, and those figures say so. The datasheet
(doc/datasheet.rst) gives the same figures with their sources.

The table gives the main figures of the whole macro at each corner. They
come from the `signoff run` of a clean-clone CI run of this revision
(verdicts SIGNOFF PASS for the macro and for the drawn core; section 4
gives the run's time).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, cg_db (dB) | at least 0 | 3.53 | 2.58 | 3.82 | conversion |
| Gain from the RF pins, cg_pin_db (dB) | information | 1.16 | 0.53 | 1.19 | conversion |
| IF amplitude at RF -30 dBm (mV peak) | | 21.2 | 19.0 | 22.0 | conversion |
| M1 drain current in the transient (mA) | | 2.62 | 1.63 | 3.92 | conversion |
| IF common mode (V) | | 0.931 | 0.898 | 0.954 | conversion |
| Supply power (mW) | at most 10 at tt | 6.86 | 3.84 | 11.27 | conversion |
| IIP3, model, 5.200 and 5.201 GHz (dBm) | at least -3 | +2.67 | -1.93 | +5.07 | model |
| Model gain minus transistor gain (dB) | at most 1 | 0.002 | 0.010 | 0.0003 | model |
| IM3 at -30 dBm per tone, with Cp (dBc) | printed | -76.7 | | | im3 |
| IM3 at -30 dBm per tone, without Cp (dBc) | printed | -71.9 | | | im3 |
| LO feedthrough, worst of 16 samples (dBc) | at most -20 | -24.9 | | | feedthrough |
| Ripple sideband (dBc) | at most -30 | -50.1 | -46.5 | -50.9 | ripple |
| Ripple sideband, worst of 16 samples (dBc) | at most -30 | -49.7 | | | ripple |
| Bias settling, later of a 50 ns and a 1 ms ramp (us) | at most 2 | 0.14 | 0.24 | 0.06 | startup |
| Reference current (uA) | within 20 % of design | 22.6 | 14.0 | 33.7 | startup |
| Transconductor gates off, gm_off_ns (ns) | | 28.1 | 34.9 | 23.8 | startup |
| Transconductor gates on, gm_on_ns (ns) | | 48.6 | 80.0 | 32.5 | startup |
| Self-test pass bit, RF -30 dBm | 1 | 1 | 1 | 1 | selftest |
| Self-test pass bit, no RF | 0 | 0 | 0 | 0 | selftest |
| Detector minus threshold, RF on (mV) | at least +15 | +53.1 | +36.6 | +45.3 | selftest |
| Detector minus threshold, bias off (mV) | at most -15 | -17.9 | -17.8 | -18.0 | selftest |
| Comparator decisions, 16 samples and both threshold levels | all right | all right | all right | all right | detector_chain |

The logic of the same run is given below.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Failed checks of the self-checking bench around the model | 0 | 0 | sequencer |
| Unknown outputs after reset (Icarus from unknown registers, Verilator from zero) | 0 | 0 | sequencer |
| Setup slack at the slow and fast corners, 5 % derate, 50 MHz (ns) | at least 0 | +4.17 | flow |
| Hold slack at the slow and fast corners, 5 % derate (ns) | at least 0 | +0.10 | flow |
| Router violations | 0 | 0 | flow |

The four planted faults were caught: startup_cut (bias_startup),
replica_sized_as_m1 (iip3 of the model), off_strobe_bias_on
(sequencer_bench) and, in the drawn core's configuration,
quad_drain_swapped (LVS).

Supply power is limited at tt only. The LO feedthrough of the worst sample
(sample 13) is 4.9 dB inside the limit but short of the plan's -35 dBc
target; the samples lie between -52.1 and -24.9 dBc. The conversion
gain on the schematic of the same core is 4.13 dB at tt, and 3.52 dB when
the extraction is simulated finger by finger (design notes, section 1.17).

The table below gives the linearity at the specification's tones (5.200 and
5.201 GHz, -30 dBm per tone, 1 us window) on the extracted core, from the
recorded run `make im3-corners` (doc/records/im3_corners.txt). IIP3 is
referred to the available RF power per tone, OIP3 to the IF tone's power in
the 1 kohm load.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IM3 with Cp (dBc) | -74.5 | -61.1 | -73.4 |
| IIP3 with Cp (dBm) | +7.2 | +0.5 | +6.7 |
| OIP3 with Cp (dBm) | +0.8 | -6.9 | +0.5 |
| Conversion gain in the two-tone, with Cp (dB) | 3.52 | 2.55 | 3.82 |
| IM3 without Cp (dBc) | -72.0 | -60.5 | -71.8 |
| IIP3 without Cp (dBm) | +6.0 | +0.3 | +5.9 |
| OIP3 without Cp (dBm) | +0.1 | -6.6 | +0.2 |
| Conversion gain in the two-tone, without Cp (dB) | 4.09 | 3.16 | 4.33 |

The dominant IM3 comes from the quad, not from the transconductor, and it
falls with the ratio of the RF current to the quad's DC current (design
notes, section 1.16, and `make im3-blocks`). The core current was doubled
for it, which also made IIP3 at ss_cold pass 0 dBm, with 0.5 dB to spare. On
the drawn core, Cp of 0.15 pF gives 0.3 to 1.2 dB more IIP3 for 0.5 to 0.6
dB less gain, and OIP3 moves by 0.7 dB or less either way, so at this sizing
the technique buys IIP3 mostly by spending gain. On the schematic the Cp
sweep (`make cp-sweep`, doc/images/im3_cp.png) shows OIP3 rising by 1.6 dB
from 0.15 to 0.5 pF while the gain falls by 1.5 dB, which the 2 dB gain
target at ss_cold does not leave room for. The level sweep (`make
im3-levels`, schematic) gives an IM3 slope of 3.14 with Cp and 3.21 without
over -35 to -15 dBm per tone, and a fitted intercept of +3.4 dBm with Cp,
below the one-level figure at -30 dBm (design notes, section 1.18).

The IIP3 rows are judged on the real-number model, which the model bench
fits at each corner to the whole macro with the extracted core and runs in
Icarus and Verilator (model chapter). Its cubic is sized by the
transistors' two-tone at 5.200 and 5.220 GHz, the shortest the bench can
afford, because the quad's IM3 hardly shows in single-tone compression: a
first fit to compression read 4.1 dB above the transistors at ss_cold
(design notes, section 1.22). The transistors show more IM3 at 20 MHz
spacing than at 1 MHz, so the model's IIP3 (+2.67, -1.93 and +5.07 dBm in
the CI run) lies 1.6 to 4.5 dB below the transistors' at the
specification's tones above, and the model errs low at every corner. At
tt the transistor figure itself is floor-limited: the im3 bench's IM3 lies
2 dB above the neighbouring bins, and runs with a largest step of 2.5 to
20 ps gave +4.9 to +7.2 dBm (design notes, section 1.23). The stretch row
of +3 dBm at tt is missed on the model by 0.3 dB.

The crossings of the specification's ranges were run once with each block's
shortest bench (`make crossings`, doc/records/crossings.txt), on the
extracted core. Every row was met at each of them.

| Crossing | cg_db (dB) | IF common mode (V) | M1 current (mA) | Supply (mW) | Detector, IF 19 mV (mV) | Decisions | Start-up settling (us) |
|---|---|---|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.08 V, wcs) | 2.58 | 0.898 | 1.63 | 3.84 | 61.5 | 4 of 4 with IF, 0 without | 0.244 |
| ff_hot_low (ff, 85 C, 1.08 V, bcs) | 3.20 | 0.754 | 3.48 | 8.20 | 37.0 | 4 of 4 with IF, 0 without | 0.074 |
| ss_hot_low (ss, 85 C, 1.08 V, wcs) | 3.26 | 0.801 | 2.51 | 5.92 | 35.9 | 4 of 4 with IF, 0 without | 0.174 |
| ff_cold_wcs (ff, -40 C, 1.32 V, wcs) | 3.52 | 1.091 | 2.06 | 5.93 | 99.6 | 4 of 4 with IF, 0 without | 0.016 |

The IF common mode at ff_hot_low is 0.754 V, the lowest of all runs, just
above the 0.75 V that the headroom budget asks for at 1.08 V. The self-test
bench was not run at the crossings, because it is not the shortest bench of
any block, so the self-test margin there comes from the detector chain. The
threshold is 18 mV, half of the weakest detector output for a 19 mV IF
(35.9 mV at ss_hot_low). With the IF of the two hot crossings (20.4 mV at
ff_hot_low and 20.5 mV at ss_hot_low) the detector lies 24.5 and 23.6 mV
above the threshold, and 18.0 mV below it without IF (design notes,
section 1.25).

## 3. Use

The macro needs ngspice with XSPICE and d_cosim, Icarus Verilog,
Verilator 5, xschem, Magic, KLayout with its Python module, Yosys and
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 PDK
under PDK_ROOT, and `signoff`, the sign-off tool that judges every row of
the specification and the drawn core's DRC, LVS and extraction. Two commands do all the work
on a fresh machine:

```
make          # netlists, sequencer, layout, then the receive simulation at typical
make test     # everything from source, the tests, the own rule check, then signoff run, whole
```

`make test` runs `signoff run` on each configuration in signoff/: the macro
(downmixer.toml, kind models) and the drawn core (gilbert_core.toml, kind
analog, with its DRC, LVS, extraction and one row on the core alone). Each
run ends with one verdict line. Only a last line of SIGNOFF PASS is a sign-
off. SIGNOFF OPEN means that everything that failed is on the list of open
items in signoff/pending, which CI prints first. `.ci/run` installs what the
run needs and calls `make test`.

The runs below are too long for CI. Each writes a record under doc/records
that names its command and commit and keeps what signoff printed.

| Target | What it runs | Record |
|---|---|---|
| make crossings | startup, detector_chain and conversion at the four crossings | crossings.txt |
| make im3-blocks | the transconductor and the quad alone, two-tone | im3_blocks.txt |
| make im3-corners | the two-tone at tt, ss_cold and ff_hot, with and without Cp | im3_corners.txt |
| make im3-levels | the two-tone from -35 to -15 dBm per tone at tt | im3_levels.txt |
| make cp-sweep | the two-tone at tt with Cp from 0 to 1.5 pF, and its plot | cp_sweep.txt |
| make model | the model bench at tt, ss_cold and ff_hot, one at a time | model_corners.txt |
| make selftest-mismatch | the whole self-test with 16 mismatch samples at tt, with RF and without | selftest_mismatch.txt (not yet recorded) |

`make flow` runs the sequencer through the OpenROAD flow into build/flow,
as the flow bench of the sign-off run does. `make plots` draws the
datasheet's plots from the last whole sign-off run (make test) and the
records, and needs matplotlib, cairosvg and Pillow.

`make layout` draws the core (build/layout/gilbert_core.gds, never
committed) and its picture, doc/images/gilbert_core_layout.png. `make rules`
measures LU.b and the wide-metal spacing rule on that GDS with the project's
own script (layout/check_rules.py).

## 4. Benches

Each bench is a plain ngspice deck in benches/ or a script that runs decks.
The table gives the CPU time of one run at tt on this machine's cores.

| Bench | Deck or script | Runs in CI | s per run | Cap from the plan (s) |
|---|---|---|---|---|
| conversion | benches/conversion.sp | 3 | 59 | 120 |
| feedthrough | benches/feedthrough.sp | 16 samples | 43 | 90 |
| ripple | benches/ripple.sp | 3 + 16 samples | 78 | 120 |
| startup | benches/startup.sp | 3, and 3 under the planted fault | 4 | 30 |
| selftest | benches/selftest.sp | 6 | 667 | 300 |
| detector_chain | benches/detector_chain.sp | 16 samples and 6 | 32 (28 CPU s alone at tt) | 30 |
| im3 | benches/im3.py (two decks in parallel) | 1 | 1032 | 360 |
| model | benches/model.py (six decks, three at a time, and the model) | 3, and 3 under the planted fault | 329 | 360 |
| sequencer | benches/sequencer.py (Icarus and Verilator) | 1, and 1 under the planted fault | 34 (alone) | 60 |
| flow | flow/run.sh (OpenROAD on two threads, then OpenSTA) | 1 | 64 (wall, alone) | 300 |

The seconds are the median time from the first to the last file of each run
folder in the CI run of section 2, where every ngspice run had one thread
and the machine ran at 7.7 of its 8 cores and nothing else, so they stand
close to the CPU time of a run. The self-test figure is the CPU time in
its own log at tt after the shorter lead-in of design notes section 1.26,
where a run with the same time points took 601 s on a quieter machine. The
self-test and the two-tone exceed their caps and stand in signoff/pending.
Their run limits are 60 and 90 minutes.
The model bench's figure is the CPU time that it prints itself (cpu_s) at
tt in the model record, since it holds three ngspice at once. The sequencer
and flow figures come from runs of `signoff sim` with the machine otherwise
idle.

## 5. Documents

The datasheet (doc/datasheet.rst) describes the macro for its users:
pins, operating conditions, the figures at each corner with their sources,
IM3 with and without Cp, the self-test, the model, the layout, the
verification summary and a comparison with the published design that the
Cp technique comes from. The other documents in doc/ are the gain budget,
the design review table (the faults found in the plan, in the first
whole-macro revision and while the model and the logic were built, with
the test or run that covers each), the design notes (the failures met in
design with their fixes, and the attempts on linearity and run time) and
the model chapter (the real-number model's equations, its fit, its figures
at the corners and the limits of its polynomial). doc/records holds the
recorded runs, and doc/images the datasheet's plots, made by `make plots`
(benches/measure/datasheet_plots.py), with the layout's picture from `make
layout` and the Cp sweep plot from `make cp-sweep`.

## 6. Open items

CI prints signoff/pending before it runs. The record of the whole
self-test with 16 mismatch samples stands there unfinished: its target is
built, and the 14 samples with RF that were run all passed. Two items of
the plan stand there as out of reach after three recorded attempts each: the CPU time of
one self-test run (570 to 850 s against a cap of 300 s) and of one im3 run
(700 to 1030 s against 360 s), both held by a time step near 2.5 ps that
the 5 GHz signals set (design notes, sections 1.24 and 1.26). Neither is a
row of the specification. The noise figure was not simulated, because
ngspice has no periodic noise analysis.
