gm_stage: two-tone IM3 of the transconductor, quad held in one state
* ============================================================================
* gm_stage.sp   transconductor IM3 with a static quad as cascode
* ============================================================================
.param prf    = -30
.param emf_rf = {sqrt(8*100*1e-3*10**(prf/10))}
.include spice/coil.spice

* supply, bias and RF source, 50 ohm legs
Vdda   vdda 0 {vdd}
Vgm_en gm_src 0 {vdd}
Rgm_en gm_src gm_en 1k
Xbias  vdda 0 gm_en vb_gm vb_lo vb_det bias_gen
Vrf_p  rf_src_p  rf_tone_p dc 0 sin(0 {emf_rf/2}  5.2g)
Vrf_n  rf_src_n  rf_tone_n dc 0 sin(0 {-emf_rf/2} 5.2g)
Vrf2_p rf_tone_p 0         dc 0 sin(0 {emf_rf/2}  5.201g)
Vrf2_n rf_tone_n 0         dc 0 sin(0 {-emf_rf/2} 5.201g)
Rrf_p  rf_src_p  rf_p 50
Rrf_n  rf_src_n  rf_n 50
Rlo_p  lo_p 0 50
Rlo_n  lo_n 0 50

* The quad is frozen with M3 and M5 on, so each M1 current reaches its own
* IF node at 5.2 GHz and the quad acts as a cascode.
Vlo_on lo_on 0 {vdd}
Rlo_on lo_on lo_high 1k
Xinput rf_p rf_n lo_p lo_n rf_gp rf_gn lo_idle_p lo_idle_n vb_gm vb_lo 0 input_network
Xcore  vdda 0 rf_gp rf_gn src_p src_n lo_high 0 if_p if_n gilbert_core
Xcoil_p src_p 0 coil
Xcoil_n src_n 0 coil
Rif if_p if_n 1k
Cif if_p if_n 0.5p

* 20 ns settling, then 1 us
.control
save v(if_p) v(if_n)
tran 5p 1020n 20n 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata gm_stage.txt v(if_p) v(if_n)
.endc
.end
