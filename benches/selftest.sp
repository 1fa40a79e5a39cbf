selftest: production self-test with the sequencer acting, RF on or off
* ============================================================================
* selftest.sp   production self-test of the whole macro
* ============================================================================
.param rf_on    = 1
.param prf      = {rf_on > 0.5 ? -30 : -300}
.param prf2     = -300
.param frf2     = 5.21g
.param ripple   = 0
.param test_at  = 10n
.param thr_diff = 18m
.include benches/receive.spice

* test_en rises at 10 ns and the sequence ends at 705 ns, so done is read at
* 715 ns. det is read 5 ns before the first strobe of each step, found from
* cmp_clk itself. The LO and RF hold the step near 2.5 ps, below the 10 ps
* largest step. tstep only sets the 0.5 ns grid of the waveform table.
.control
save v(pass) v(done) v(vddd) v(xdut.gm_en) v(xdut.cmp_clk)
+ v(xdut.xanalog.det_p) v(xdut.xanalog.det_n) v(thr_p) v(thr_n)
tran 0.5n 720n 0 10p
rusage time
rusage accept
rusage rejected

meas tran done_v  find v(done) at=715n
meas tran pass_v  find v(pass) at=715n
meas tran vddd_v  find v(vddd) at=715n
meas tran level     find v(vddd) at=10n
let half = level / 2
meas tran on_first  when v(xdut.cmp_clk)=$&half rise=1
meas tran off_first when v(xdut.cmp_clk)=$&half rise=5
let on_read  = on_first - 5n
let off_read = off_first - 5n
meas tran det_on   find v(xdut.xanalog.det_p) at=$&on_read
meas tran detn_on  find v(xdut.xanalog.det_n) at=$&on_read
meas tran det_off  find v(xdut.xanalog.det_p) at=$&off_read
meas tran detn_off find v(xdut.xanalog.det_n) at=$&off_read
meas tran thr_v    find v(thr_p) at=$&off_read
meas tran thrn_v   find v(thr_n) at=$&off_read
let margin_on_mv  = 1e3 * ((det_on - detn_on) - (thr_v - thrn_v))
let margin_off_mv = 1e3 * ((det_off - detn_off) - (thr_v - thrn_v))
echo "margin_on_mv = $&margin_on_mv"
echo "margin_off_mv = $&margin_off_mv"

if done_v gt vddd_v / 2
  let pass_bit = pass_v gt vddd_v / 2
  echo "done = 1"
  echo "pass = $&pass_bit"
else
  echo "selftest: done is low at 715 ns, so no pass bit is read"
end

* waveform for the datasheet's plot on a 0.5 ns grid. linearize makes its
* own plot the current one, so it comes after every meas.
linearize v(xdut.gm_en) v(xdut.cmp_clk) v(xdut.xanalog.det_p) v(xdut.xanalog.det_n)
+ v(thr_p) v(thr_n) v(pass) v(done)
set wr_vecnames
set wr_singlescale
wrdata selftest.txt v(xdut.gm_en) v(xdut.cmp_clk) v(xdut.xanalog.det_p) v(xdut.xanalog.det_n)
+ v(thr_p) v(thr_n) v(pass) v(done)
.endc
.end
