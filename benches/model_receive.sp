model receive: whole macro, RF @PRF@ dBm with a second tone at @PRF2@ dBm
* ============================================================================
* model_receive.sp   receive run for the model fit, filled in by model.py
* ============================================================================
* model.py sets the tone levels, the second tone's frequency, the start and
* stop times and the table, and puts the corner's header (the mismatch one
* for the worst-sample run) and cells after the title.
.param prf    = @PRF@
.param prf2   = @PRF2@
.param frf2   = @FRF2@
.param ripple = 0
.param test_at  = 1
.param thr_diff = 0
.include benches/receive.spice

* lead-in, then whole periods of every tone for the DFT
.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.xanalog.rf_gp) v(xdut.xanalog.rf_gn)
+ v(xdut.xanalog.src_p) v(xdut.xanalog.src_n) v(coil_ohm) v(emf_ref)
+ v(lo_src_p) v(lo_src_n) v(vdda) v(vddd)
tran 5p @STOP@ @START@ 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata @TABLE@ v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.xanalog.rf_gp) v(xdut.xanalog.rf_gn)
+ v(xdut.xanalog.src_p) v(xdut.xanalog.src_n) v(coil_ohm) v(emf_ref)
+ v(lo_src_p) v(lo_src_n) v(vdda) v(vddd)
.endc
.end
