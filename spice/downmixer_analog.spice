* ============================================================================
* downmixer_analog.spice   analog leaves, coils and wiring of the macro
* ============================================================================

.subckt downmixer_analog vdda vss rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n
+ gm_en cmp_clk cmp_out

* bias
Xbias    vdda vss gm_en vb_gm vb_lo vb_det bias_gen

* signal path
Xinput   rf_p rf_n lo_p lo_n rf_gp rf_gn lo_gp lo_gn vb_gm vb_lo vss input_network
Xcore    vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n gilbert_core
Xcoil_p  src_p vss coil
Xcoil_n  src_n vss coil

* production test
Xdetect  vdda vss if_p if_n vb_det det_p det_n power_detector
Xcompare vdda vss cmp_clk det_p det_n thr_p thr_n cmp_out strongarm

* estimated wiring between the leaves
Xwiring  vss rf_gp rf_gn lo_gp lo_gn src_p src_n if_p if_n vb_gm vb_lo vb_det det_p det_n
+ leaf_wiring
.ends downmixer_analog

* ----------------------------------------------------------------------------
* Estimated wires between the leaves
* ----------------------------------------------------------------------------
* The block benches of the model fit load their leaves with the same wires.
.subckt leaf_wiring vss rf_gp rf_gn lo_gp lo_gn src_p src_n if_p if_n vb_gm vb_lo vb_det
+ det_p det_n
Xw_rf_gp  rf_gp  vss cparasitic C=15f
Xw_rf_gn  rf_gn  vss cparasitic C=15f
Xw_lo_gp  lo_gp  vss cparasitic C=20f
Xw_lo_gn  lo_gn  vss cparasitic C=20f
Xw_src_p  src_p  vss cparasitic C=25f
Xw_src_n  src_n  vss cparasitic C=25f
Xw_if_p   if_p   vss cparasitic C=40f
Xw_if_n   if_n   vss cparasitic C=40f
Xw_vb_gm  vb_gm  vss cparasitic C=20f
Xw_vb_lo  vb_lo  vss cparasitic C=20f
Xw_vb_det vb_det vss cparasitic C=20f
Xw_det_p  det_p  vss cparasitic C=10f
Xw_det_n  det_n  vss cparasitic C=10f
.ends leaf_wiring
