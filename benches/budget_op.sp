budget_op: operating point and small-signal terms of the receive path, LO at rest
* ============================================================================
* budget_op.sp   device figures and small-signal terms of the gain budget
* ============================================================================
.include spice/coil.spice
.include spice/downmixer_analog.spice

.param thr_cm = {0.8*vdd}

* supply, transconductor enabled, comparator clock low
Vdda   vdda    0 {vdd}
Vgm_en gm_src  0 {vdd}
Rgm_en gm_src  gm_en 50
Vclk   clk_src 0 0
Rclk   clk_src cmp_clk 50

* RF with a differential EMF of 1 V for the AC terms, LO at rest, 50 ohm legs
Vrf_p rf_src_p 0 dc 0 ac 0.5
Vrf_n rf_src_n 0 dc 0 ac 0.5 180
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* threshold as the tester applies it
Vthr   thr_src 0 {thr_cm}
Rthr_p thr_src thr_p 50
Rthr_n thr_src thr_n 50

* analog part of the macro and its IF load
Xa vdda 0 rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n gm_en cmp_clk cmp_out downmixer_analog
Rif if_p if_n 1k
Cif if_p if_n 0.5p

* 1 A of differential test current into the IF, switched on for the IF runs
Iif if_n if_p dc 0 ac 0

* Cgs is the model's intrinsic part and cgsol its overlap. RL is the IF drop
* over the two quad currents that meet at if_p. Cp and CIF are the kit's
* cap_cmim values at the corner.
.control
op
let m1_id_ma     = 1e3 * @n.xa.xcore.xm1.nsg13_lv_nmos[ids]
let m1_gm_ms     = 1e3 * @n.xa.xcore.xm1.nsg13_lv_nmos[gm]
let m1_gmb_ms    = 1e3 * @n.xa.xcore.xm1.nsg13_lv_nmos[gmb]
let m1_gds_ms    = 1e3 * @n.xa.xcore.xm1.nsg13_lv_nmos[gds]
let m1_cgs_ff    = 1e15 * @n.xa.xcore.xm1.nsg13_lv_nmos[cgs]
let m1_cgsol_ff  = 1e15 * @n.xa.xcore.xm1.nsg13_lv_nmos[cgsol]
let m1_cgdol_ff  = 1e15 * @n.xa.xcore.xm1.nsg13_lv_nmos[cgdol]
let m1_cjd_ff    = 1e15 * @n.xa.xcore.xm1.nsg13_lv_nmos[cjd]
let m3_id_ma     = 1e3 * @n.xa.xcore.xm3.nsg13_lv_nmos[ids]
let m3_gm_ms     = 1e3 * @n.xa.xcore.xm3.nsg13_lv_nmos[gm]
let m3_gmb_ms    = 1e3 * @n.xa.xcore.xm3.nsg13_lv_nmos[gmb]
let m3_gds_ms    = 1e3 * @n.xa.xcore.xm3.nsg13_lv_nmos[gds]
let m3_css_ff    = 1e15 * @n.xa.xcore.xm3.nsg13_lv_nmos[css]
let m3_cgsol_ff  = 1e15 * @n.xa.xcore.xm3.nsg13_lv_nmos[cgsol]
let m3_cjs_ff    = 1e15 * @n.xa.xcore.xm3.nsg13_lv_nmos[cjs]
let m6_id_ma     = 1e3 * @n.xa.xcore.xm6.nsg13_lv_nmos[ids]
let vb_gm_v      = v(xa.vb_gm)
let vb_lo_v      = v(xa.vb_lo)
let drain_v      = v(xa.xcore.drain_p)
let if_cm_v      = (v(if_p) + v(if_n)) / 2
let rl_ohm       = 1e3 * (v(vdda) - v(if_p)) / (m3_id_ma + m6_id_ma)
let cp_ff        = 1e15 * @c.xa.xcore.xcp1.c1[capacitance]
let cif_ff       = 1e15 * @c.xa.xcore.xcif.c1[capacitance]
print m1_id_ma m1_gm_ms m1_gmb_ms m1_gds_ms m1_cgs_ff m1_cgsol_ff m1_cgdol_ff m1_cjd_ff
print m3_id_ma m3_gm_ms m3_gmb_ms m3_gds_ms m3_css_ff m3_cgsol_ff m3_cjs_ff m6_id_ma
print vb_gm_v vb_lo_v drain_v if_cm_v rl_ohm cp_ff cif_ff

* RF at 5.2 GHz: source to pins against half the EMF, pins to gates, and the
* channel current of the pair, gm vgs - gmb vs, against gm times the gate
* voltage
let gm  = @n.xa.xcore.xm1.nsg13_lv_nmos[gm]
let gmb = @n.xa.xcore.xm1.nsg13_lv_nmos[gmb]
ac lin 1 5.2g 5.2g
let pin  = v(rf_p) - v(rf_n)
let gate = v(xa.rf_gp) - v(xa.rf_gn)
let vs   = v(xa.src_p) - v(xa.src_n)
let source_pin_db = db(pin / 0.5)
let pin_gate_db   = db(gate / pin)
let degen_db      = db((op1.gm * (gate - vs) - op1.gmb * vs) / (op1.gm * gate))
print source_pin_db pin_gate_db degen_db

* IF impedance, differential, at 1 kHz and at the 100 MHz IF
alter vrf_p acmag = 0
alter vrf_n acmag = 0
alter iif acmag = 1
ac lin 1 1k 1k
let zif_dc_ohm = mag(v(if_p) - v(if_n))
print zif_dc_ohm
ac lin 1 100meg 100meg
let zif_ohm = mag(v(if_p) - v(if_n))
let zif_pole_db = db(zif_ohm / ac2.zif_dc_ohm)
print zif_ohm zif_pole_db
.endc
.end
