* core with its IF shunt cap, for the model's IF pole
.subckt gilbert_core vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n
X3 src_p rf_gp drain_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48
X7 rf_gn src_n cap_cmim l=10u w=10u
X20 if_n if_p cap_cmim l=14u w=14u
Cw19 if_n if_p 4.1f
.ends gilbert_core
.subckt power_detector vdda vss if_p if_n vb_det det_p det_n
XCD if_p if_n cap_cmim w=9.3u l=9.3u m=1
.ends
