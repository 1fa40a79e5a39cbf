v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_network   RF and LO coupling with gate bias} -200 -480 0 0 0.45 0.45 {}
C {iopin.sym} -200 -320 0 1 {name=p1 lab=rf_p}
C {iopin.sym} -200 -80 0 1 {name=p2 lab=rf_n}
C {iopin.sym} 440 -320 0 1 {name=p3 lab=lo_p}
C {iopin.sym} 440 -80 0 1 {name=p4 lab=lo_n}
C {iopin.sym} 280 -320 0 0 {name=p5 lab=rf_gp}
C {iopin.sym} 280 -80 0 0 {name=p6 lab=rf_gn}
C {iopin.sym} 920 -320 0 0 {name=p7 lab=lo_gp}
C {iopin.sym} 920 -80 0 0 {name=p8 lab=lo_gn}
C {iopin.sym} -200 -200 0 1 {name=p9 lab=vb_gm}
C {iopin.sym} 440 -200 0 1 {name=p10 lab=vb_lo}
C {iopin.sym} -200 40 0 1 {name=p11 lab=vss}

T {RF coupling and gate bias} -60 -420 0 0 0.3 0.3 {}
N -200 -320 -30 -320 {lab=rf_p}
N 30 -320 120 -320 {lab=rf_gp}
N 120 -320 280 -320 {lab=rf_gp}
C {sg13g2_pr/cap_cmim.sym} 0 -320 1 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X hide_texts=true}
T {C1  cap_cmim 52u x 52u} -60 -380 0 0 0.2 0.2 {}
T {4 pF, 8 ohm at 5.2 GHz} -60 -362 0 0 0.2 0.2 {}
N 120 -320 120 -290 {lab=rf_gp}
N 120 -230 120 -200 {lab=vb_gm}
C {sg13g2_pr/cap_cmim.sym} 0 -80 1 0 {name=C2 model=cap_cmim w=52u l=52u m=1 spiceprefix=X hide_texts=true}
T {R1  rppd 1u / 7.4u} 140 -295 0 0 0.2 0.2 {}
T {2 kohm, 40 times the source leg} 140 -277 0 0 0.2 0.2 {}
T {9 ns with C1 for gm_en} 140 -259 0 0 0.2 0.2 {}
N -200 -200 120 -200 {lab=vb_gm}
N 120 -200 120 -170 {lab=vb_gm}
N 120 -110 120 -80 {lab=rf_gn}
C {sg13g2_pr/rppd.sym} 120 -260 0 0 {name=R1 w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R2  as R1} 140 -150 0 0 0.2 0.2 {}
N -200 -80 -30 -80 {lab=rf_n}
N 30 -80 120 -80 {lab=rf_gn}
N 120 -80 280 -80 {lab=rf_gn}
C {sg13g2_pr/rppd.sym} 120 -140 2 0 {name=R2 w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {C2  as C1} -60 -55 0 0 0.2 0.2 {}

T {LO coupling and gate bias} 580 -420 0 0 0.3 0.3 {}
N 440 -320 610 -320 {lab=lo_p}
N 670 -320 760 -320 {lab=lo_gp}
N 760 -320 920 -320 {lab=lo_gp}
C {sg13g2_pr/cap_cmim.sym} 640 -320 1 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X hide_texts=true}
T {C3  cap_cmim 26u x 26u} 580 -380 0 0 0.2 0.2 {}
T {1 pF, five times the quad gates} 580 -362 0 0 0.2 0.2 {}
N 760 -320 760 -290 {lab=lo_gp}
N 760 -230 760 -200 {lab=vb_lo}
C {sg13g2_pr/cap_cmim.sym} 640 -80 1 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X hide_texts=true}
T {R3  rppd 1u / 19u} 780 -295 0 0 0.2 0.2 {}
T {5 kohm, little LO loss} 780 -277 0 0 0.2 0.2 {}
T {5 ns settling with C3} 780 -259 0 0 0.2 0.2 {}
N 440 -200 760 -200 {lab=vb_lo}
N 760 -200 760 -170 {lab=vb_lo}
N 760 -110 760 -80 {lab=lo_gn}
C {sg13g2_pr/rppd.sym} 760 -260 0 0 {name=R3 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R4  as R3} 780 -150 0 0 0.2 0.2 {}
N 440 -80 610 -80 {lab=lo_n}
N 670 -80 760 -80 {lab=lo_gn}
N 760 -80 920 -80 {lab=lo_gn}
C {sg13g2_pr/rppd.sym} 760 -140 2 0 {name=R4 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {C4  as C3} 580 -55 0 0 0.2 0.2 {}
T {resistor bodies on vss} -60 30 0 0 0.2 0.2 {}
T {cap top plates on the gate side, bottom plates on the pins} -60 48 0 0 0.2 0.2 {}
