* stand-in for the analog part with the kit's devices: sources held at 0.2
* of their gates, 200 ohm loads, Cp of 10 um by 10 um, CIF of 30 um by 30 um
.subckt downmixer_analog vdda vss rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n
+ gm_en cmp_clk cmp_out
Vb_gm vb_gm vss 0.8
Vb_lo vb_lo vss 1.1
Cc_p  rf_p rf_gp 10p
Cc_n  rf_n rf_gn 10p
Rb_p  rf_gp vb_gm 10k
Rb_n  rf_gn vb_gm 10k
Es_p  src_p vss rf_gp vss 0.2
Es_n  src_n vss rf_gn vss 0.2
Xcore vdda vss rf_gp rf_gn src_p src_n vb_lo vb_lo if_p if_n gilbert_core
Rout  cmp_out vss 1meg
.ends downmixer_analog

.subckt gilbert_core vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n
RL1  vdda if_p 200
RL2  vdda if_n 200
XM1  drain_p rf_gp src_p vss sg13_lv_nmos w=16u l=0.13u ng=4
XM2  drain_n rf_gn src_n vss sg13_lv_nmos w=16u l=0.13u ng=4
XM3  if_p lo_gp drain_p vss sg13_lv_nmos w=16u l=0.13u ng=4
XM4  if_n lo_gn drain_p vss sg13_lv_nmos w=16u l=0.13u ng=4
XM5  if_n lo_gp drain_n vss sg13_lv_nmos w=16u l=0.13u ng=4
XM6  if_p lo_gn drain_n vss sg13_lv_nmos w=16u l=0.13u ng=4
XCP1 rf_gp src_p cap_cmim w=10u l=10u
XCP2 rf_gn src_n cap_cmim w=10u l=10u
XCIF if_p if_n cap_cmim w=30u l=30u
.ends gilbert_core
