conversion: receive gain and supply power at RF -30 dBm, LO 0 dBm
* ============================================================================
* conversion.sp   receive conversion gain, supply power and Gm current
* ============================================================================
.param prf    = -30
.param prf2   = -300
.param frf2   = 5.21g
.param ripple = 0
.param test_at  = 1
.param thr_diff = 0
.include benches/receive.spice

* The RF gates' bias steps when the LO and RF start and settles through the
* gate bias resistors, within 0.1 % by 60 ns, where the window opens.
* 40 ns (four IF periods) for the DFT
.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(emf_ref) v(coil_ohm) v(vdda) v(vddd)
+ i(Vdda) i(Vddd) v(xdut.xanalog.src_p) v(xdut.xanalog.src_n)
tran 5p 100n 60n 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata conversion.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(emf_ref) v(coil_ohm) v(vdda) v(vddd) i(Vdda) i(Vddd) v(xdut.xanalog.src_p) v(xdut.xanalog.src_n)
.endc
.end
