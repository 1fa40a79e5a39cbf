detector_chain: power detector and comparator, IF at the weakest level, then none
* ============================================================================
* detector_chain.sp   power detector and comparator decisions
* ============================================================================
.param if_peak   = 19m
.param if_cm     = {vdd - 0.27}
.param thr_diff  = 18m
.param thr_shift = 0
.param if_stop   = 300n

* ----------------------------------------------------------------------------
* IF from the core's loads
* ----------------------------------------------------------------------------
* The tone stops at if_stop. 85 ohm per leg is the core's load resistor in
* parallel with half the IF load.
Bif_p if_src_p 0 v = {if_cm} + (time < if_stop ? 1 : 0) * {if_peak / 2} * sin(2 * pi * 100e6 * time)
Bif_n if_src_n 0 v = {if_cm} - (time < if_stop ? 1 : 0) * {if_peak / 2} * sin(2 * pi * 100e6 * time)
Rif_p if_src_p if_p 85
Rif_n if_src_n if_n 85
Cif_p if_p 0 0.3p
Cif_n if_n 0 0.3p

* ----------------------------------------------------------------------------
* Detector bias
* ----------------------------------------------------------------------------
* The bias generator itself feeds vb_det, because the detector's output
* follows the constant-gm current from corner to corner.
Xbias vdda 0 vdda vb_gm vb_lo vb_det bias_gen

* ----------------------------------------------------------------------------
* Comparator clock through a kit buffer, strobes as the sequencer gives them
* ----------------------------------------------------------------------------
* Four strobes from 205 ns with the tone on, four from 505 ns with it off.
Vclk  clk_src 0 pwl(0 0 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0
+ 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0 245n 0 245.1n {vdd} 255n {vdd} 255.1n 0
+ 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0
+ 505n 0 505.1n {vdd} 515n {vdd} 515.1n 0 525n 0 525.1n {vdd} 535n {vdd} 535.1n 0
+ 545n 0 545.1n {vdd} 555n {vdd} 555.1n 0 565n 0 565.1n {vdd} 575n {vdd} 575.1n 0)
Rclk  clk_src clk_in 50
Xclk  clk clk_in vdda 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Threshold from the tester
* ----------------------------------------------------------------------------
Vthr_p thr_src_p 0 {(0.8 + thr_shift) * vdd + thr_diff / 2}
Vthr_n thr_src_n 0 {(0.8 + thr_shift) * vdd - thr_diff / 2}
Rthr_p thr_src_p thr_p 50
Rthr_n thr_src_n thr_n 50

* ----------------------------------------------------------------------------
* Blocks and the sequencer's input buffer
* ----------------------------------------------------------------------------
Vdda  vdda 0 {vdd}
Xdet  vdda 0 if_p if_n vb_det det_p det_n power_detector
Xcmp  vdda 0 clk det_p det_n thr_p thr_n cmp_out strongarm
Xout  cmp_in cmp_out vdda 0 sg13g2_buf_2
Cw_p  det_p 0 10f
Cw_n  det_n 0 10f

* ----------------------------------------------------------------------------
* Decisions, read on each falling clock edge
* ----------------------------------------------------------------------------
.control
save v(cmp_in) v(det_p) v(det_n) v(vdda) v(thr_p) v(thr_n)
tran 20p 590n 0 20p
meas tran supply find v(vdda) at=10n
let ones_rf = 0
let ones_off = 0
foreach read 214n 234n 254n 274n
  meas tran bit find v(cmp_in) at=$read
  let ones_rf = ones_rf + (bit gt supply / 2)
end
foreach read 514n 534n 554n 574n
  meas tran bit find v(cmp_in) at=$read
  let ones_off = ones_off + (bit gt supply / 2)
end
meas tran det_rf  find v(det_p) at=200n
meas tran detn_rf find v(det_n) at=200n
meas tran det_off find v(det_p) at=500n
meas tran detn_off find v(det_n) at=500n
meas tran thr_v  find v(thr_p) at=500n
meas tran thrn_v find v(thr_n) at=500n
let det_rf_mv  = 1e3 * (det_rf - detn_rf)
let det_off_mv = 1e3 * (det_off - detn_off)
let margin_rf_mv  = det_rf_mv - 1e3 * (thr_v - thrn_v)
let margin_off_mv = det_off_mv - 1e3 * (thr_v - thrn_v)
echo "ones_rf = $&ones_rf"
echo "ones_off = $&ones_off"
echo "det_rf_mv = $&det_rf_mv"
echo "det_off_mv = $&det_off_mv"
echo "margin_rf_mv = $&margin_rf_mv"
echo "margin_off_mv = $&margin_off_mv"
.endc
.end
