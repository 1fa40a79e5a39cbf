feedthrough: LO at the IF output against the wanted tone, RF -20 dBm
* ============================================================================
* feedthrough.sp   LO feedthrough at 5.1 GHz on the IF output
* ============================================================================
.param prf    = -20
.param prf2   = -300
.param frf2   = 5.21g
.param ripple = 0
.param test_at  = 1
.param thr_diff = 0
.include benches/receive.spice

* The RF gates' bias steps when the LO and RF start and settles through the
* gate bias resistors, within 0.1 % by 60 ns, where the window opens.
* 20 ns (two IF periods) for the DFT
.control
save v(if_p) v(if_n)
tran 5p 80n 60n 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata feedthrough.txt v(if_p) v(if_n)
.endc
.end
