* ============================================================================
* receive.spice   macro, sources and loads shared by the receive benches
* ============================================================================
* A deck sets prf (dBm per tone), prf2 (second tone, dBm, or -300 for none),
* frf2, ripple (peak volts at 20 MHz on both supplies), test_at (rise of
* test_en, or 1 for never) and thr_diff (thr_p - thr_n), then includes this.

.include spice/coil.spice
.include spice/downmixer_analog.spice
.include spice/downmixer.spice
.include spice/sequencer_io.spice

* stimulus levels, available power of a 100 ohm differential source
.param plo     = 0
.param frf     = 5.2g
.param flo     = 5.1g
.param emf_rf  = {sqrt(8*100*1e-3*10**(prf/10))}
.param emf_rf2 = {sqrt(8*100*1e-3*10**(prf2/10))}
.param emf_lo  = {sqrt(8*100*1e-3*10**(plo/10))}
.param thr_cm  = {0.8*vdd}

* supplies
Vdda vdda 0 dc {vdd}  sin({vdd}  {ripple} 20meg)
Vddd vddd 0 dc {vddd} sin({vddd} {ripple} 20meg)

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

* references read by the measurement
Vemf    emf_ref  0 {emf_rf}
Vcoil_r coil_ohm 0 {2*3.14159265*5.2e9*600p/10}

* sequencer: clock running, reset pulsed, test_en from the tester
Vclk  clk_src  0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
Vrst  rst_src  0 pwl(0 {vddd} 1n {vddd} 1.1n 0 4n 0 4.1n {vddd})
Vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+100p} {vddd})
Rclk  clk_src  clk     50
Rrst  rst_src  rst_n   50
Rtest test_src test_en 50

* threshold, as the tester applies it
Vthr_p thr_src_p 0 {thr_cm+thr_diff/2}
Vthr_n thr_src_n 0 {thr_cm-thr_diff/2}
Rthr_p thr_src_p thr_p 50
Rthr_n thr_src_n thr_n 50

* macro and its loads
Xdut vdda vddd 0 rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n clk rst_n test_en pass done
+ downmixer
Rif   if_p if_n 1k
Cif   if_p if_n 0.5p
Cpass pass 0 100f
Cdone done 0 100f
