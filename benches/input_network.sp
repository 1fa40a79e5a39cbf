input_network: RF transfer from the 50 ohm source legs to the gates, RF -30 dBm, LO 0 dBm
* ============================================================================
* input_network.sp   RF transfer of the input network into the core
* ============================================================================

.param prf    = -30
.param plo    = 0
.param frf    = 5.2g
.param flo    = 5.1g
.param emf_rf = {sqrt(8*100*1e-3*10**(prf/10))}
.param emf_lo = {sqrt(8*100*1e-3*10**(plo/10))}

* supply and bias, transconductor enabled
Vdda   vdda  0 {vdd}
Vgm_en gm_en 0 {vdd}
Xbias  vdda 0 gm_en vb_gm vb_lo vb_det bias_gen

* RF tone, 50 ohm legs
Vrf_p rf_src_p 0 dc 0 sin(0 {emf_rf/2}  {frf})
Vrf_n rf_src_n 0 dc 0 sin(0 {-emf_rf/2} {frf})
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50

* LO sine, 50 ohm legs
Vlo_p lo_src_p 0 dc 0 sin(0 {emf_lo/2}  {flo})
Vlo_n lo_src_n 0 dc 0 sin(0 {-emf_lo/2} {flo})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

* block, core with its coils, IF load
Xdut    rf_p rf_n lo_p lo_n rf_gp rf_gn lo_gp lo_gn vb_gm vb_lo 0 input_network
Xcore   vdda 0 rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n gilbert_core
Xcoil_p src_p 0 coil
Xcoil_n src_n 0 coil
Rif     if_p if_n 1k
Cif     if_p if_n 0.5p

* reference for the measurement
Vemf emf_ref 0 {emf_rf}

* 20 ns settling, then 20 ns: whole periods of 5.1 and 5.2 GHz and of the IF
.control
save v(rf_gp) v(rf_gn) v(emf_ref)
tran 2p 40n 20n 2p
linearize
let vgate = v(rf_gp) - v(rf_gn)
let vcos = vgate * cos(2 * pi * 5.2e9 * time)
let vsin = vgate * sin(2 * pi * 5.2e9 * time)
meas tran gate_cos integ vcos from=20n to=40n
meas tran gate_sin integ vsin from=20n to=40n
let gate_amp = 2 * sqrt(gate_cos^2 + gate_sin^2) / 20n
let rf_gain_db = 20 * log10(gate_amp / (v(emf_ref)[0] / 2))
print rf_gain_db
.endc
.end
