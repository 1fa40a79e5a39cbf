v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=== input_network.sch === RF and LO coupling with gate bias ===} -700 -420 0 0 0.4 0.4 {}
T {ports} -1000 -340 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -300 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -1000 -260 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -1000 -220 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -1000 -180 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -1000 -140 0 0 {name=p5 lab=rf_gp}
C {iopin.sym} -1000 -100 0 0 {name=p6 lab=rf_gn}
C {iopin.sym} -1000 -60 0 0 {name=p7 lab=lo_gp}
C {iopin.sym} -1000 -20 0 0 {name=p8 lab=lo_gn}
C {iopin.sym} -1000 20 0 0 {name=p9 lab=vb_gm}
C {iopin.sym} -1000 60 0 0 {name=p10 lab=vb_lo}
C {iopin.sym} -1000 100 0 0 {name=p11 lab=vss}

T {RF coupling and gate bias} -500 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -250 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -280 0 0 {name=l1 lab=rf_p}
C {lab_pin.sym} -400 -220 0 0 {name=l2 lab=rf_gp}
T {4 pF: 8 ohm at 5.2 GHz against the gate's 0.4 pF} -380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -250 0 0 {name=C2 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -280 0 0 {name=l3 lab=rf_n}
C {lab_pin.sym} -100 -220 0 0 {name=l4 lab=rf_gn}
T {matches C1} -80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=R1 w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 0 0 {name=l5 lab=rf_gp}
C {lab_pin.sym} -400 -70 0 0 {name=l6 lab=vb_gm}
T {2 kohm: 40 times the source leg, and 9 ns with C1 for the bias to follow gm_en} -380 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R2 w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l7 lab=rf_gn}
C {lab_pin.sym} -100 -70 0 0 {name=l8 lab=vb_gm}
T {matches R1} -80 -110 0 0 0.2 0.2 {}

T {LO coupling and gate bias} 200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l9 lab=lo_p}
C {lab_pin.sym} 300 -220 0 0 {name=l10 lab=lo_gp}
T {1 pF: five times the two quad gates it drives} 320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l11 lab=lo_n}
C {lab_pin.sym} 600 -220 0 0 {name=l12 lab=lo_gn}
T {matches C3} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R3 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l13 lab=lo_gp}
C {lab_pin.sym} 300 -70 0 0 {name=l14 lab=vb_lo}
T {5 kohm: negligible LO loss, 5 ns settling with C3} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R4 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l15 lab=lo_gn}
C {lab_pin.sym} 600 -70 0 0 {name=l16 lab=vb_lo}
T {matches R3} 620 -110 0 0 0.2 0.2 {}
