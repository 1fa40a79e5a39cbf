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

RESULTS_TABLE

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
| selftest | benches/selftest.sp | 6 | 460 | 300 |
| detector_chain | benches/detector_chain.sp | 16 samples and 6 | 20 | 30 |
| im3 | benches/im3.py (two decks) | 1 | 166 | 360 |

The CPU seconds are the user time of `signoff sim signoff/downmixer.toml
BENCH --corner tt` divided by its number of runs, taken on the schematic
while other simulations shared the machine. The self-test exceeds its cap
of 5 minutes, and its run limit is set to 20 minutes.

## 5. Documents

The gain budget is in doc/gain_budget.rst, the faults found in the plan and
the test that covers each in doc/design_review.rst, and the failures met in
design with their fixes in doc/design_notes.rst.
