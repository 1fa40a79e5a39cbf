selftest: production self-test with the sequencer acting, RF on or off
* ============================================================================
* selftest.sp   production self-test of the whole macro
* ============================================================================
.param rf_on    = 1
.param prf      = {rf_on > 0.5 ? -30 : -300}
.param prf2     = -300
.param frf2     = 5.21g
.param ripple   = 0
.param test_at  = 30n
.param thr_diff = 16m
.include benches/receive.spice

* test_en rises at 30 ns. The synchroniser takes it at 65 ns, the on strobes
* run from 405 to 485 ns and the off strobes from 645 to 725 ns, so det is
* read just before each strobe step and done at 770 ns. The largest step is
* 10 ps to hold the run to its CPU cap.
.control
save v(pass) v(done) v(vddd) v(xdut.gm_en) v(xdut.cmp_clk)
+ v(xdut.xanalog.det_p) v(xdut.xanalog.det_n) v(thr_p) v(thr_n)
tran 10p 780n 0 10p
meas tran done_v  find v(done) at=770n
meas tran pass_v  find v(pass) at=770n
meas tran vddd_v  find v(vddd) at=770n
meas tran det_on  find v(xdut.xanalog.det_p) at=400n
meas tran detn_on find v(xdut.xanalog.det_n) at=400n
meas tran det_off find v(xdut.xanalog.det_p) at=640n
meas tran detn_off find v(xdut.xanalog.det_n) at=640n
meas tran thr_v   find v(thr_p) at=640n
meas tran thrn_v  find v(thr_n) at=640n
let margin_on_mv  = 1e3 * ((det_on - detn_on) - (thr_v - thrn_v))
let margin_off_mv = 1e3 * ((det_off - detn_off) - (thr_v - thrn_v))
echo "margin_on_mv = $&margin_on_mv"
echo "margin_off_mv = $&margin_off_mv"
if done_v gt vddd_v / 2
  let pass_bit = pass_v gt vddd_v / 2
  echo "done = 1"
  echo "pass = $&pass_bit"
else
  echo "selftest: done is low at 770 ns, so no pass bit is read"
end
.endc
.end
