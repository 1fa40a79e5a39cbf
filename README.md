# coe-downmixer-5g2

coe-downmixer-5g2 is a 5.2 GHz double-balanced down-conversion mixer macro for
the 5 GHz WLAN receiver of a radio SoC, on IHP SG13G2 sg13_lv devices at 1.08
to 1.32 V and -40 to 85 C. A 5.1 GHz LO at 0 dBm converts the differential RF
input from the LNA to a differential 100 MHz IF, which drives a 1 kohm,
0.5 pF load. The transconductor is an inductively degenerated NMOS pair with
a cap_cmim capacitor Cp across gate and source of each device, which
linearizes it. A constant-gm bias with start-up feeds every block, and its
transconductor bias has an enable. For production test, a power detector on
the IF and a StrongARM comparator judge the IF against a tester threshold,
run by a SystemVerilog sequencer at 50 MHz.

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

The figures below come from the schematic (xschem leaves with their
estimated wire loads, SPICE levels above them, the sequencer in Icarus
through d_cosim), each from the bench named beside it at the typical corner
(tt, 1.20 V, 27 C) unless the row says otherwise. No block is drawn yet, so
no figure comes from an extracted layout, and the model does not exist yet.

The table gives the main figures of the whole macro at each corner. They
come from the `signoff run` of a clean-clone CI run of this revision
(11.6 minutes on 8 cores, verdict SIGNOFF OPEN), all on the schematic.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, cg_db (dB) | at least 0 | 6.41 | 5.36 | 7.00 | conversion |
| Gain from the RF pins, cg_pin_db (dB) | information | 3.77 | 2.96 | 4.25 | conversion |
| IF amplitude at RF -30 dBm (mV peak) | | 29.6 | 26.2 | 31.6 | conversion |
| M1 drain current in the transient (mA) | | 1.40 | 0.88 | 2.11 | conversion |
| Supply power (mW) | at most 10 at tt | 3.75 | 2.12 | 6.23 | conversion |
| IM3 at -30 dBm per tone, with Cp (dBc) | stretch | -55.4 | | | im3 |
| IM3 at -30 dBm per tone, without Cp (dBc) | stretch | -55.4 | | | im3 |
| LO feedthrough, worst of 16 samples (dBc) | at most -20 | -31.2 | | | feedthrough |
| Ripple sideband (dBc) | at most -30 | -45.0 | | -43.2 (worst) | ripple |
| Ripple sideband, worst of 16 samples (dBc) | at most -30 | -43.7 | | | ripple |
| Bias settling after the ramp (us) | at most 2 | 0 | 0 | 0 | startup |
| Reference current (uA) | within 20 % of design | 22.6 | 14.0 | 33.7 | startup |
| Transconductor gates off, gm_off_ns (ns) | | 27.6 | 34.3 | 23.3 | startup |
| Transconductor gates on, gm_on_ns (ns) | | 76.8 | 137.2 | 47.1 | startup |
| Self-test pass bit, RF -30 dBm | 1 | 1 | 1 | 1 | selftest |
| Self-test pass bit, no RF | 0 | 0 | 0 | 0 | selftest |
| Detector minus threshold, RF on (mV) | at least +15 | +63.7 | +37.6 | +64.9 | selftest |
| Detector minus threshold, bias off (mV) | at most -15 | -15.9 | -15.8 | -16.0 | selftest |
| Detector output, IF 20 mV peak (mV) | | 40.3 | 44.6 | 32.3 | detector_chain |
| Detector offset, 16 samples (mV, range) | | -5.6 to +5.7 | | | detector_chain |
| Comparator decisions, 16 samples and both threshold levels | all right | all right | all right | all right | detector_chain |

The IIP3 rows, the model's agreement, and the sequencer's own bench, reset
test and flow are not built yet and stand in signoff/pending. The two-tone
run of the im3 bench at tt puts the IIP3 near -2.3 dBm. Cp gives no
measurable IM3 improvement at its present size (design notes, section 1.4).

## 3. Use

The macro needs ngspice with XSPICE and d_cosim, Icarus Verilog, xschem,
the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off tool that
judges every row of the specification. Two commands do all the work on a
fresh machine:

```
make          # netlists, sequencer, then the receive simulation at typical
make test     # everything from source, the tests, then signoff run, whole
```

`signoff run signoff/downmixer.toml` ends with one verdict line. Only a last
line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending, which CI prints
first. `.ci/run` installs what the run needs and calls `make test`.

## 4. Benches

Each bench is a plain ngspice deck in benches/ or a script that runs decks.
The table gives the CPU time of one run at tt on this machine's cores, as
measured by the run named in it.

| Bench | Deck or script | Runs in CI | CPU s per run at tt | Cap from the plan |
|---|---|---|---|---|
| conversion | benches/conversion.sp | 3 | 41 | 120 |
| feedthrough | benches/feedthrough.sp | 16 samples | 33 | 90 |
| ripple | benches/ripple.sp | 3 + 16 samples | 56 | 120 |
| startup | benches/startup.sp | 3 | 2 | 30 |
| selftest | benches/selftest.sp | 6 | 510 | 300 |
| detector_chain | benches/detector_chain.sp | 16 samples and 6 | 20 | 30 |
| im3 | benches/im3.py (two decks) | 1 | 166 | 360 |

The CPU seconds are the user time of `signoff sim signoff/downmixer.toml
BENCH --corner tt` divided by its number of runs, taken on the schematic
while other simulations shared the machine. The self-test figure is
estimated from a 700 ns run (460 s) and the 780 ns run at ss_cold (571 s). The self-test exceeds its cap
of 5 minutes, and its run limit is set to 20 minutes.

## 5. Documents

The documents in doc/ are the gain budget, the design review table (the
faults found in the plan and the test that covers each) and the design
notes (the failures met in design with their fixes).
