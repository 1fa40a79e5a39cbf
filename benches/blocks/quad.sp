quad: two-tone IM3 of the quad and loads fed with linear RF currents
* ============================================================================
* quad.sp   quad IM3 with the transconductor replaced by current sinks
* ============================================================================
.param idc    = 2.6m
.param irf    = 0.25m
.param emf_lo = {sqrt(8*100*1e-3)}

* supply, bias and LO source, 50 ohm legs
Vdda   vdda 0 {vdd}
Vgm_en gm_src 0 {vdd}
Rgm_en gm_src gm_en 1k
Xbias  vdda 0 gm_en vb_gm vb_lo vb_det bias_gen
Vlo_p  lo_src_p 0 dc 0 sin(0 {emf_lo/2}  5.1g)
Vlo_n  lo_src_n 0 dc 0 sin(0 {-emf_lo/2} 5.1g)
Rlo_p  lo_src_p lo_p 50
Rlo_n  lo_src_n lo_n 50
Rrf_p  rf_p 0 50
Rrf_n  rf_n 0 50

* M1 and M2 have their gates at vdda, so each is a switch of a few ohms
* between its drain and source, and the current sinks at the sources set a
* linear two-tone current into the quad. Their drain junctions stay on the
* quad's source node.
Rgate_p vdda gate_p 1k
Rgate_n vdda gate_n 1k
Xinput rf_p rf_n lo_p lo_n rf_idle_p rf_idle_n lo_gp lo_gn vb_gm vb_lo 0 input_network
Xcore  vdda 0 gate_p gate_n src_p src_n lo_gp lo_gn if_p if_n gilbert_core
Isrc_p  src_p 0 dc {idc} sin({idc} {irf}  5.2g)
Isrc_n  src_n 0 dc {idc} sin({idc} {-irf} 5.2g)
Isrc2_p src_p 0 dc 0 sin(0 {irf}  5.201g)
Isrc2_n src_n 0 dc 0 sin(0 {-irf} 5.201g)
Rif if_p if_n 1k
Cif if_p if_n 0.5p

* 20 ns settling, then 1 us
.control
save v(if_p) v(if_n)
tran 5p 1020n 20n 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata quad.txt v(if_p) v(if_n)
.endc
.end
