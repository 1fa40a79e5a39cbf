# coe-downmixer-5g2

coe-downmixer-5g2 is a 5.2 GHz double-balanced down-conversion mixer macro for
the 5 GHz WLAN receiver of a radio SoC, on IHP SG13G2 sg13_lv devices at 1.08
to 1.32 V and -40 to 85 C. A 5.1 GHz LO at 0 dBm converts the differential RF
input from the LNA to a differential 100 MHz IF, which drives a 1 kohm,
0.5 pF load. The transconductor is an inductively degenerated NMOS pair with
a cap_cmim capacitor Cp across gate and source of each device, and a
switching quad commutates its current into rppd loads. A constant-gm bias
with start-up feeds every block, and its transconductor bias has an enable.
For production test, a power detector on the IF and a StrongARM comparator
judge the IF against a tester threshold, run by a SystemVerilog sequencer at
50 MHz. The Gilbert core is drawn in Magic, and every receive figure comes
from its extracted layout.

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
levels above them, and the sequencer in Icarus through d_cosim. The model
does not exist yet, so no figure comes from it.

The table gives the main figures of the whole macro at each corner. They
come from the `signoff run` of the clean-clone CI run of this revision
(19.0 minutes on 8 cores, verdicts SIGNOFF OPEN for the macro and SIGNOFF PASS
for the drawn core).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, cg_db (dB) | at least 0 | 4.29 | 3.32 | 4.56 | conversion |
| Gain from the RF pins, cg_pin_db (dB) | information | 1.14 | 0.45 | 1.21 | conversion |
| IF amplitude at RF -30 dBm (mV peak) | | 23.2 | 20.7 | 23.9 | conversion |
| M1 drain current in the transient (mA) | | 2.63 | 1.64 | 3.93 | conversion |
| IF common mode (V) | | 0.931 | 0.898 | 0.953 | conversion |
| Supply power (mW) | at most 10 at tt | 6.81 | 3.82 | 11.18 | conversion |
| IM3 at -30 dBm per tone, with Cp (dBc) | printed | -71.6 | | | im3 |
| IM3 at -30 dBm per tone, without Cp (dBc) | printed | -70.0 | | | im3 |
| LO feedthrough, worst of 16 samples (dBc) | at most -20 | -25.4 | | | feedthrough |
| Ripple sideband (dBc) | at most -30 | -51.3 | -47.1 | -52.2 | ripple |
| Ripple sideband, worst of 16 samples (dBc) | at most -30 | -50.8 | | | ripple |
| Bias settling, later of a 50 ns and a 1 ms ramp (us) | at most 2 | 0.14 | 0.24 | 0.06 | startup |
| Reference current (uA) | within 20 % of design | 22.6 | 14.0 | 33.7 | startup |
| Transconductor gates off, gm_off_ns (ns) | | 27.5 | 34.4 | 23.2 | startup |
| Transconductor gates on, gm_on_ns (ns) | | 47.4 | 78.3 | 31.5 | startup |
| Self-test pass bit, RF -30 dBm | 1 | 1 | 1 | 1 | selftest |
| Self-test pass bit, no RF | 0 | 0 | 0 | 0 | selftest |
| Detector minus threshold, RF on (mV) | at least +15 | +36.6 | +25.4 | +30.9 | selftest |
| Detector minus threshold, bias off (mV) | at most -15 | -15.9 | -15.8 | -16.0 | selftest |
| Detector output, IF 19 mV peak (mV) | | 36.5 | 40.7 | 29.1 | detector_chain |
| Detector offset, 16 samples (mV, range) | | -5.6 to +5.7 | | | detector_chain |
| Comparator decisions, 16 samples and both threshold levels | all right | all right | all right | all right | detector_chain |

Supply power is limited at tt only. The LO feedthrough of the worst sample
(sample 13) is 5.4 dB inside the limit but short of the plan's -35 dBc
target; the other samples lie between -65.8 and -25.4 dBc. The conversion
gain on the schematic of the same core is 4.13 dB at tt, and 3.52 dB when
the extraction is simulated finger by finger (design notes, section 1.17).

The table below gives the linearity at the specification's tones (5.200 and
5.201 GHz, -30 dBm per tone, 1 us window) on the extracted core, from the
recorded run `make im3-corners` (doc/records/im3_corners.txt). IIP3 is
referred to the available RF power per tone, OIP3 to the IF tone's power in
the 1 kohm load.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IM3 with Cp (dBc) | -71.6 | -62.5 | -70.5 |
| IIP3 with Cp (dBm) | +5.8 | +1.2 | +5.2 |
| OIP3 with Cp (dBm) | +0.1 | -5.5 | -0.2 |
| Conversion gain in the two-tone, with Cp (dB) | 4.28 | 3.29 | 4.56 |
| IM3 without Cp (dBc) | -70.0 | -61.2 | -69.9 |
| IIP3 without Cp (dBm) | +5.0 | +0.6 | +5.0 |
| Conversion gain in the two-tone, without Cp (dB) | 4.85 | 3.90 | 5.08 |

The dominant IM3 comes from the quad, not from the transconductor, and it
falls with the ratio of the RF current to the quad's DC current (design
notes, section 1.16, and `make im3-blocks`). The core current was doubled
for it, which also made IIP3 at ss_cold pass 0 dBm. On the drawn core, Cp
of 0.15 pF gives 0.3 to 0.8 dB more IIP3 for 0.5 to 0.6 dB less gain, and
OIP3 moves by 0.3 dB or less, so at this sizing the technique buys IIP3
only by spending gain. On the schematic the Cp sweep (`make cp-sweep`,
doc/images/im3_cp.png) shows OIP3 rising by 1.6 dB from 0.15 to 0.5 pF
while the gain falls by 1.5 dB, which the 2 dB gain target at ss_cold does
not leave room for. The level sweep (`make im3-levels`, schematic) gives an
IM3 slope of 3.14 with Cp and 3.21 without over -35 to -15 dBm per tone,
and a fitted intercept of +3.4 dBm with Cp, below the one-level figure at
-30 dBm (design notes, section 1.18). The IIP3 rows of the specification
are judged on the model, which is not built, so they stand in
signoff/pending with the transistor figures.

The crossings of the specification's ranges were run once with each block's
shortest bench (`make crossings`, doc/records/crossings.txt), on the
extracted core. Every row was met at each of them.

| Crossing | cg_db (dB) | IF common mode (V) | M1 current (mA) | Supply (mW) | Detector, IF 19 mV (mV) | Decisions | Start-up settling (us) |
|---|---|---|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.08 V, wcs) | 3.32 | 0.898 | 1.64 | 3.82 | 40.7 | 4 of 4 with IF, 0 without | 0.242 |
| ff_hot_low (ff, 85 C, 1.08 V, bcs) | 3.98 | 0.753 | 3.49 | 8.14 | 23.2 | 4 of 4 with IF, 0 without | 0.104 |
| ss_hot_low (ss, 85 C, 1.08 V, wcs) | 4.07 | 0.800 | 2.52 | 5.88 | 22.3 | 4 of 4 with IF, 0 without | 0.174 |
| ff_cold_wcs (ff, -40 C, 1.32 V, wcs) | 4.26 | 1.090 | 2.06 | 5.88 | 66.0 | 4 of 4 with IF, 0 without | 0.014 |

The IF common mode at ff_hot_low is 0.753 V, the lowest of all runs, just above
the 0.75 V that the headroom budget asks for at 1.08 V. The self-test bench
was not run at the crossings, because it is not the shortest bench of any
block, so the self-test margin there is known only from the detector chain
(23.2 and 22.3 mV against the 16 mV threshold when hot at 1.08 V).

## 3. Use

The macro needs ngspice with XSPICE and d_cosim, Icarus Verilog, xschem,
Magic, KLayout with its Python module, the IHP SG13G2 PDK under PDK_ROOT,
and `signoff`, the sign-off tool that judges every row of the specification
and the drawn core's DRC, LVS and extraction. Two commands do all the work
on a fresh machine:

```
make          # netlists, sequencer, layout, then the receive simulation at typical
make test     # everything from source, the tests, the own rule check, then signoff run, whole
```

`make test` runs `signoff run` on each configuration in signoff/: the macro
(downmixer.toml, kind models) and the drawn core (gilbert_core.toml, kind
analog, with its DRC, LVS, extraction and one row on the core alone). Each
run ends with one verdict line. Only a last line of SIGNOFF PASS is a
sign-off. SIGNOFF OPEN means that everything that failed is on the list of
open items in signoff/pending, which CI prints first. `.ci/run` installs
what the run needs and calls `make test`.

The runs below are too long for CI. Each writes a record under doc/records
that names its command and commit and keeps what signoff printed.

| Target | What it runs | Record |
|---|---|---|
| make crossings | startup, detector_chain and conversion at the four crossings | crossings.txt |
| make im3-blocks | the transconductor and the quad alone, two-tone | im3_blocks.txt |
| make im3-corners | the two-tone at tt, ss_cold and ff_hot, with and without Cp | im3_corners.txt |
| make im3-levels | the two-tone from -35 to -15 dBm per tone at tt | im3_levels.txt |
| make cp-sweep | the two-tone at tt with Cp from 0 to 1.5 pF, and its plot | cp_sweep.txt |

`make layout` draws the core (build/layout/gilbert_core.gds, never
committed) and its picture, doc/images/gilbert_core_layout.png. `make rules`
measures LU.b and the wide-metal spacing rule on that GDS with the project's
own script (layout/check_rules.py).

## 4. Benches

Each bench is a plain ngspice deck in benches/ or a script that runs decks.
The table gives the CPU time of one run at tt on this machine's cores.

| Bench | Deck or script | Runs in CI | s per run | Cap from the plan (s) |
|---|---|---|---|---|
| conversion | benches/conversion.sp | 3 | 70 | 120 |
| feedthrough | benches/feedthrough.sp | 16 samples | 47 | 90 |
| ripple | benches/ripple.sp | 3 + 16 samples | 78 | 120 |
| startup | benches/startup.sp | 3, and 3 under the planted fault | 4 | 30 |
| selftest | benches/selftest.sp | 6 | 750 | 300 |
| detector_chain | benches/detector_chain.sp | 16 samples and 6 | 35 (28 CPU s alone at tt) | 30 |
| im3 | benches/im3.py (two decks in parallel) | 1 | 1070 | 360 |

The seconds are the median time from the first to the last file of each
run folder in the clean-clone CI run above, where every ngspice run had one
thread and the machine ran at 7.7 of its 8 cores, so they stand close to
the CPU time of a run. The self-test and the two-tone exceed their caps and
stand in signoff/pending. Their run limits are 60 and 90 minutes.

## 5. Documents

The documents in doc/ are the gain budget, the design review table (the
faults found in the plan and in the first whole-macro revision, with the
test or run that covers each) and the design notes (the failures met in
design with their fixes, and the linearity attempts). doc/records holds the
recorded runs, and doc/images the layout and the Cp sweep plot.
