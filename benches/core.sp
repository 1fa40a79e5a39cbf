core: conversion gain of the Gilbert core alone, RF -30 dBm, LO 0 dBm
* ============================================================================
* core.sp   conversion gain of the core on its neighbouring leaves
* ============================================================================

.param prf    = -30
.param plo    = 0
.param frf    = 5.2g
.param flo    = 5.1g
.param emf_rf = {sqrt(8*100*1e-3*10**(prf/10))}
.param emf_lo = {sqrt(8*100*1e-3*10**(plo/10))}

* supply
Vdda vdda 0 {vdd}

* bias generator, transconductor enabled
Vgm_en  gm_en_src 0 {vdd}
Rgm_en  gm_en_src gm_en 50
Xbias   vdda 0 gm_en vb_gm vb_lo vb_det bias_gen

* RF and LO sines, 50 ohm legs, through the input network
Vrf_p rf_src_p 0 dc 0 sin(0 {emf_rf/2}  {frf})
Vrf_n rf_src_n 0 dc 0 sin(0 {-emf_rf/2} {frf})
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50
Vlo_p lo_src_p 0 dc 0 sin(0 {emf_lo/2}  {flo})
Vlo_n lo_src_n 0 dc 0 sin(0 {-emf_lo/2} {flo})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50
Xinput  rf_p rf_n lo_p lo_n rf_gp rf_gn lo_gp lo_gn vb_gm vb_lo 0 input_network

* core, coils, IF load and the detector behind it
Xcore   vdda 0 rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n gilbert_core
Xcoil_p src_p 0 coil
Xcoil_n src_n 0 coil
Rif     if_p if_n 1k
Cif     if_p if_n 0.5p
Xdetect vdda 0 if_p if_n vb_det det_p det_n power_detector

* reference for the measurement
Vemf emf_ref 0 {emf_rf}

* The RF gates' bias settles within 0.1 % by 60 ns, then two IF periods,
* coherent with every tone
.control
save v(if_p) v(if_n) v(emf_ref)
tran 2p 80n 60n 2p
linearize
let vif = v(if_p) - v(if_n)
let vcos = vif * cos(2 * pi * 100e6 * time)
let vsin = vif * sin(2 * pi * 100e6 * time)
meas tran if_cos integ vcos from=60n to=80n
meas tran if_sin integ vsin from=60n to=80n
let if_amp = 2 * sqrt(if_cos^2 + if_sin^2) / 20n
let cg_db = 20 * log10(if_amp / (v(emf_ref)[0] / 2))
print cg_db
.endc
.end
