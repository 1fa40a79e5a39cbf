startup: bias_gen start-up from a fast and a slow 0 V supply ramp, then gm_en off and on
* ============================================================================
* startup.sp   bias_gen start-up and enable timing
* ============================================================================
.include spice/coil.spice

* ----------------------------------------------------------------------------
* Supply and enable driver
* ----------------------------------------------------------------------------
* The dc value serves the operating point that gives the design current. The
* ramp runs ignore it, because uic starts every node at 0 V.
Vramp  ramp   0     dc {vdd} pwl(0 0 50n {vdd})
Xrsup  ramp   supply 0 rppd w=20u l=0.5u m=1 b=0
Vbias  supply vdda  dc 0

* The pulse is parked at 1 s for the ramp runs and moved by alter for the
* enable run.
Vgm_in gm_src 0      dc 0 pulse(0 {vdd} 1 200p 200p 300n 1)
Xrin   gm_src gm_in  0 rppd w=1u l=3.5u m=1 b=0
Xdrive gm_en  gm_in  supply 0 sg13g2_inv_2

Xdut vdda 0 gm_en vb_gm vb_lo vb_det bias_gen

* ----------------------------------------------------------------------------
* Next stage: input network and core, RF and LO ports at rest
* ----------------------------------------------------------------------------
Xinput rf_p rf_n lo_p lo_n gate_p gate_n lo_gp lo_gn vb_gm vb_lo 0 input_network
Xcore  ramp 0 gate_p gate_n src_p src_n lo_gp lo_gn if_p if_n gilbert_core
Xlp    src_p 0 coil
Xln    src_n 0 coil
Rrf_p  rf_p 0 50
Rrf_n  rf_n 0 50
Rlo_p  lo_p 0 50
Rlo_n  lo_n 0 50

* ----------------------------------------------------------------------------
* Detector diode, whose drain current is the observed reference
* ----------------------------------------------------------------------------
Vref  supply det_drain dc 0
Xmdet det_drain vb_det 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* copy of the start-up resistor, to read its value at this corner
Vcal  rcal 0 dc 0.1
Xrcal rcal 0 0 rppd w=0.5u l=19u m=1 b=0

* ----------------------------------------------------------------------------
* Design current, supply ramp, enable run
* ----------------------------------------------------------------------------
* The nodeset steers the operating point to the loop's conducting state for
* the design current. With a broken start-up it can still land in the
* zero-current state, and the measurement then prints no settling.
.nodeset v(xdut.nbias)=0.45 v(xdut.pbias)={vdd-0.55}

.control
set wr_vecnames
set wr_singlescale

save i(vref) i(vcal) v(ramp) v(vdda) v(xdut.startup_source)
op
let design = i(vref)
let supply = v(ramp)
let rcal = -0.1 / i(vcal)
set design = "$&design"
set supply = "$&supply"
set rcal = "$&rcal"

* fast ramp, 50 ns
alter @vramp[pwl] = [ 0 0 50n $supply ]
tran 2n 6u 0 5n uic
linearize
let iref = i(vref)
let istart = v(xdut.startup_source) / $rcal
let design_current = 0 * time + $design
let ramp_end = 0 * time + 50n
wrdata startup_fast.dat iref istart v(vdda) design_current ramp_end

* Slow ramp, 1 ms. Only the last 10 us of the ramp and the 6 us after it
* are kept, and the step is long because RF and LO are at rest.
alter @vramp[pwl] = [ 0 0 1m $supply ]
tran 10n 1.006m 0.99m 0.5u uic
linearize
let iref = i(vref)
let istart = v(xdut.startup_source) / $rcal
let design_current = 0 * time + $design
let ramp_end = 0 * time + 1m
wrdata startup_slow.dat iref istart v(vdda) design_current ramp_end

* gm_en falls at 50 ns and rises again at 350 ns
alter @vramp[pwl] = [ 0 $supply 1 $supply ]
alter @vgm_in[pulse] = [ 0 $supply 50n 200p 200p 300n 1 ]
save v(gm_en) v(vb_gm) v(gate_p) v(gate_n)
tran 0.1n 650n 0 0.5n
linearize
wrdata enable.dat v(gm_en) v(vb_gm) v(gate_p) v(gate_n)
.endc

.end
