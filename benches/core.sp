core: conversion gain of the Gilbert core alone, RF -30 dBm, LO 0 dBm
* ============================================================================
* core.sp   conversion gain of the core with its coils
* ============================================================================

.param prf    = -30
.param plo    = 0
.param frf    = 5.2g
.param flo    = 5.1g
.param edge   = 30p
.param emf_rf = {sqrt(8*100*1e-3*10**(prf/10))}
.param emf_lo = {sqrt(8*100*1e-3*10**(plo/10))}

* supply
Vdda vdda 0 {vdd}

* gate bias from replicas, 1/16 of M1 (2.4 mA) and of a quad device
Igm     vdda vb_gm 150u
Xrep_gm vb_gm vb_gm 0 0 sg13_lv_nmos w=12u l=0.13u ng=3
Ilo     vdda vb_lo 37.5u
Xrep_sw vb_lo vb_lo lo_stack 0 sg13_lv_nmos w=3u l=0.13u ng=1
Xrep_st lo_stack lo_stack 0 0 sg13_lv_nmos w=12u l=0.13u ng=3

* RF tone, 50 ohm legs, coupling caps and bias resistors
Vrf_p rf_src_p 0 dc 0 sin(0 {emf_rf/2}  {frf})
Vrf_n rf_src_n 0 dc 0 sin(0 {-emf_rf/2} {frf})
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50
Crf_p rf_p rf_gp 2p
Crf_n rf_n rf_gn 2p
Rgm_p rf_gp vb_gm 2k
Rgm_n rf_gn vb_gm 2k

* LO square wave with 30 ps edges, 50 ohm legs
Vlo_p lo_src_p 0 pulse({-emf_lo/2} {emf_lo/2} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
Vlo_n lo_src_n 0 pulse({emf_lo/2} {-emf_lo/2} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50
Clo_p lo_p lo_gp 2p
Clo_n lo_n lo_gn 2p
Rlo_bp lo_gp vb_lo 2k
Rlo_bn lo_gn vb_lo 2k

* core, coils and IF load
Xcore   vdda 0 rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n gilbert_core
Xcoil_p src_p 0 coil
Xcoil_n src_n 0 coil
Rif     if_p if_n 1k
Cif     if_p if_n 0.5p

* reference for the measurement
Vemf emf_ref 0 {emf_rf}

* 30 ns settling, then two IF periods, coherent with every tone
.control
save v(if_p) v(if_n) v(emf_ref)
tran 2p 50n 30n 2p
linearize
let vif = v(if_p) - v(if_n)
let vcos = vif * cos(2 * pi * 100e6 * time)
let vsin = vif * sin(2 * pi * 100e6 * time)
meas tran if_cos integ vcos from=30n to=50n
meas tran if_sin integ vsin from=30n to=50n
let if_amp = 2 * sqrt(if_cos^2 + if_sin^2) / 20n
let cg_db = 20 * log10(if_amp / (v(emf_ref)[0] / 2))
print cg_db
.endc
.end
