* ============================================================================
* budget.spice   macro and sources of the gain budget's benches
* ============================================================================
.include spice/coil.spice
.include spice/downmixer_analog.spice

.param thr_cm = {0.8*vdd}

* supply, transconductor enabled, comparator clock low
Vdda   vdda    0 {vdd}
Vgm_en gm_src  0 {vdd}
Rgm_en gm_src  gm_en 50
Vclk   clk_src 0 0
Rclk   clk_src cmp_clk 50

* RF with a differential EMF of 1 V for the AC terms, LO at rest, 50 ohm legs
Vrf_p rf_src_p 0 dc 0 ac 0.5
Vrf_n rf_src_n 0 dc 0 ac 0.5 180
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* threshold as the tester applies it
Vthr   thr_src 0 {thr_cm}
Rthr_p thr_src thr_p 50
Rthr_n thr_src thr_n 50

* analog part of the macro and its IF load
Xa vdda 0 rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n gm_en cmp_clk cmp_out downmixer_analog
Rif if_p if_n 1k
Cif if_p if_n 0.5p

* 1 A of differential test current into the IF, switched on for the IF runs
Iif if_n if_p dc 0 ac 0
