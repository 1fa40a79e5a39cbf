* cells of the current table's tests: a core with every path, M1 in two lines
.subckt gilbert_core vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n
X0 drain_p rf_gp src_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=24
X1 src_p rf_gp drain_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=24
X2 drain_n rf_gn src_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48
X3 if_p lo_gp drain_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X4 drain_p lo_gn if_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X5 if_n lo_gp drain_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X6 if_p lo_gn drain_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X7 vdda if_p vss rppd l=2.87u w=8u
X8 if_n vdda vss rppd l=2.87u w=8u
X9 rf_gp src_p cap_cmim l=10u w=10u
X10 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=4
C0 src_p vss 3f
.ends gilbert_core
.subckt other vdda if_p
X0 vdda if_p vss rppd l=2.87u w=8u
.ends
