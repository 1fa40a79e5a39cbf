model core: Gilbert core on its neighbouring leaves, drain currents probed
* ============================================================================
* model_core.sp   core block run for the model fit, filled in by model.py
* ============================================================================
* model.py sets the RF tones, the injected drain currents, the window and
* the table, and puts the corner's header, the cells and the probed core
* after the title. The transconductor runs take RF from the source and
* inject nothing; the quad runs leave the RF source off and inject linear
* currents beside the input devices.
.param prf    = @PRF@
.param prf2   = @PRF2@
.param frf    = 5.2g
.param frf2   = @FRF2@
.param iinj   = @IINJ@
.param finj   = @FINJ@
.param iinj2  = @IINJ2@
.param finj2  = @FINJ2@
.param iinj3  = @IINJ3@
.param finj3  = @FINJ3@
.param plo    = 0
.param flo    = 5.1g
.param emf_rf  = {sqrt(8*100*1e-3*10**(prf/10))}
.param emf_rf2 = {sqrt(8*100*1e-3*10**(prf2/10))}
.param emf_lo  = {sqrt(8*100*1e-3*10**(plo/10))}
.include spice/coil.spice
.include spice/downmixer_analog.spice

* supply and bias, transconductor enabled
Vdda   vdda 0 {vdd}
Vgm_en gm_en_src 0 {vdd}
Rgm_en gm_en_src gm_en 50
Xbias  vdda 0 gm_en vb_gm vb_lo vb_det bias_gen

* RF, two tones in series, and LO, 50 ohm legs
Vrf_p  rf_src_p  rf_tone_p dc 0 sin(0 {emf_rf/2}  {frf})
Vrf_n  rf_src_n  rf_tone_n dc 0 sin(0 {-emf_rf/2} {frf})
Vrf2_p rf_tone_p 0         dc 0 sin(0 {emf_rf2/2}  {frf2})
Vrf2_n rf_tone_n 0         dc 0 sin(0 {-emf_rf2/2} {frf2})
Rrf_p  rf_src_p  rf_p 50
Rrf_n  rf_src_n  rf_n 50
Vlo_p  lo_src_p  0 dc 0 sin(0 {emf_lo/2}  {flo})
Vlo_n  lo_src_n  0 dc 0 sin(0 {-emf_lo/2} {flo})
Rlo_p  lo_src_p  lo_p 50
Rlo_n  lo_src_n  lo_n 50
Xinput rf_p rf_n lo_p lo_n rf_gp rf_gn lo_gp lo_gn vb_gm vb_lo 0 input_network

* core with an ammeter in each input device's drain
Xcore  vdda 0 rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n drain_p drain_n gm_p gm_n
+ gilbert_core_probed
Vid_p  drain_p gm_p 0
Vid_n  drain_n gm_n 0
Xcoil_p src_p 0 coil
Xcoil_n src_n 0 coil

* linear RF currents beside the input devices, inside the ammeters
Iinj_p  gm_p 0 dc 0 sin(0 {iinj/2}   {finj})
Iinj_n  gm_n 0 dc 0 sin(0 {-iinj/2}  {finj})
Iinj2_p gm_p 0 dc 0 sin(0 {iinj2/2}  {finj2})
Iinj2_n gm_n 0 dc 0 sin(0 {-iinj2/2} {finj2})
Iinj3_p gm_p 0 dc 0 sin(0 {iinj3/2}  {finj3})
Iinj3_n gm_n 0 dc 0 sin(0 {-iinj3/2} {finj3})

* IF load, detector and the wires between the leaves
Rif     if_p if_n 1k
Cif     if_p if_n 0.5p
Xdetect vdda 0 if_p if_n vb_det det_p det_n power_detector
Xwiring 0 rf_gp rf_gn lo_gp lo_gn src_p src_n if_p if_n vb_gm vb_lo vb_det det_p det_n
+ leaf_wiring

* reference for the measurement
Vemf emf_ref 0 {emf_rf}

.control
save v(if_p) v(if_n) v(rf_gp) v(rf_gn) v(lo_gp) v(lo_gn) i(vid_p) i(vid_n) v(emf_ref) v(vdda)
tran 5p @STOP@ @START@ 5p
rusage totcputime
linearize
set wr_vecnames
set wr_singlescale
wrdata @TABLE@ v(if_p) v(if_n) v(rf_gp) v(rf_gn) v(lo_gp) v(lo_gn) i(vid_p) i(vid_n) v(emf_ref) v(vdda)
.endc
.end
