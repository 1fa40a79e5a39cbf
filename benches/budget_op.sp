budget_op: operating point and transconductor terms of the receive path, LO at rest
* ============================================================================
* budget_op.sp   device figures of the gain budget, schematic only
* ============================================================================
.include benches/budget.spice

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

* Channel current of the pair at 5.2 GHz, gm vgs - gmb vs, against gm times
* the gate voltage
let gm  = @n.xa.xcore.xm1.nsg13_lv_nmos[gm]
let gmb = @n.xa.xcore.xm1.nsg13_lv_nmos[gmb]
ac lin 1 5.2g 5.2g
let gate = v(xa.rf_gp) - v(xa.rf_gn)
let vs   = v(xa.src_p) - v(xa.src_n)
let degen_db = db((op1.gm * (gate - vs) - op1.gmb * vs) / (op1.gm * gate))
print degen_db
.endc
.end
