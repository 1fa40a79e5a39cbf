* cells with Cp, for the IM3 netlist copy
.subckt gilbert_core vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n
XM1 drain_p rf_gp src_p vss sg13_lv_nmos w=192u l=0.13u ng=48 m=1
XCP1 rf_gp src_p cap_cmim w=10u l=10u m=1
XCP2 rf_gn src_n cap_cmim w=10u l=10u m=1
.ends
.subckt other a b
XCP1 a b cap_cmim w=10u l=10u m=1
.ends
