model detector: detector law and settling, IF from a source
* ============================================================================
* model_detector.sp   detector sweep for the model fit
* ============================================================================
* model.py puts the corner's header and cells after the title.
.param if_cm    = {vdd - 0.27}
.param thr_diff = 16m

* ----------------------------------------------------------------------------
* IF from the core's loads, levels in steps of 200 ns
* ----------------------------------------------------------------------------
* The envelope is the differential peak: none, then 10, 20 and 30 mV. Each
* step falls on a zero of the 100 MHz tone. 85 ohm per leg is the core's
* load resistor in parallel with half the IF load.
Venv  envelope 0 pwl(0 0 200n 0 200.01n 10m 400n 10m 400.01n 20m 600n 20m 600.01n 30m)
Bif_p if_src_p 0 v = {if_cm} + v(envelope) / 2 * sin(2 * pi * 100e6 * time)
Bif_n if_src_n 0 v = {if_cm} - v(envelope) / 2 * sin(2 * pi * 100e6 * time)
Rif_p if_src_p if_p 85
Rif_n if_src_n if_n 85
Cif_p if_p 0 0.3p
Cif_n if_n 0 0.3p

* ----------------------------------------------------------------------------
* Bias, detector and its load
* ----------------------------------------------------------------------------
* The comparator is the detector's load with its clock held low.
Vdda  vdda 0 {vdd}
Xbias vdda 0 vdda vb_gm vb_lo vb_det bias_gen
Xdet  vdda 0 if_p if_n vb_det det_p det_n power_detector
Xcmp  vdda 0 clk det_p det_n thr_p thr_n cmp_out strongarm
Xclk  clk clk_in vdda 0 sg13g2_buf_2
Vclk  clk_src 0 0
Rclk  clk_src clk_in 50
Cw_p  det_p 0 10f
Cw_n  det_n 0 10f

Vthr_p thr_src_p 0 {0.8 * vdd + thr_diff / 2}
Vthr_n thr_src_n 0 {0.8 * vdd - thr_diff / 2}
Rthr_p thr_src_p thr_p 50
Rthr_n thr_src_n thr_n 50

.control
save v(if_p) v(if_n) v(det_p) v(det_n)
tran 20p 800n 0 20p
linearize
set wr_vecnames
set wr_singlescale
wrdata @TABLE@ v(if_p) v(if_n) v(det_p) v(det_n)
.endc
.end
