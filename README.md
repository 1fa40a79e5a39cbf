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

RESULTS_HERE
