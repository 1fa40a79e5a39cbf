ripple: supply ripple sidebands of the IF tone, 20 mV peak at 20 MHz
* ============================================================================
* ripple.sp   20 MHz supply ripple sidebands on the IF tone
* ============================================================================
.param prf    = -30
.param prf2   = -300
.param frf2   = 5.21g
.param ripple = 20m
.param test_at  = 1
.param thr_diff = 0
.include benches/receive.spice

* The RF gates' bias steps when the LO and RF start and settles through the
* gate bias resistors, within 0.1 % by 60 ns, where the window opens.
* 100 ns for the DFT, so that the bins at 70, 90, 110 and 130 MHz, which no
* product reaches, give the floor beside the sidebands.
.control
save v(if_p) v(if_n)
tran 5p 160n 60n 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata ripple.txt v(if_p) v(if_n)
.endc
.end
