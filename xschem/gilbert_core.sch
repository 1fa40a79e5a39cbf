v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=== gilbert_core.sch === Gilbert core with Cp-linearized transconductor ===} -700 -300 0 0 0.4 0.4 {}
T {ports} -1000 -220 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1000 -120 0 0 {name=p2 lab=vss}
C {iopin.sym} -1000 -80 0 0 {name=p3 lab=rf_gp}
C {iopin.sym} -1000 -40 0 0 {name=p4 lab=rf_gn}
C {iopin.sym} -1000 0 0 0 {name=p5 lab=src_p}
C {iopin.sym} -1000 40 0 0 {name=p6 lab=src_n}
C {iopin.sym} -1000 80 0 0 {name=p7 lab=lo_gp}
C {iopin.sym} -1000 120 0 0 {name=p8 lab=lo_gn}
C {iopin.sym} -1000 160 0 0 {name=p9 lab=if_p}
C {iopin.sym} -1000 200 0 0 {name=p10 lab=if_n}

T {loads} -420 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RL1 w=4u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=if_p}
T {about 100 ohm: 0.33 V drop at 3.3 mA hot with bcs resistors, the largest case} -280 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RL2 w=4u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 700 30 0 0 {name=l4 lab=if_n}
T {matches RL1} 720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIF model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=if_p}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=if_n}
T {0.3 pF across the IF: LO residue filter, IF pole stays near 0.5 GHz} 220 -10 0 0 0.2 0.2 {}

T {switching quad} -420 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M3 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l7 lab=if_p}
C {lab_pin.sym} -120 200 0 0 {name=l8 lab=lo_gp}
C {lab_pin.sym} -80 230 0 0 {name=l9 lab=drain_p}
C {lab_pin.sym} -80 200 0 0 {name=l10 lab=vss}
T {48u in 4u fingers: full commutation from the 0 dBm LO} -300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l11 lab=if_n}
C {lab_pin.sym} 80 200 0 0 {name=l12 lab=lo_gn}
C {lab_pin.sym} 120 230 0 0 {name=l13 lab=drain_p}
C {lab_pin.sym} 120 200 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M5 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=if_n}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=lo_gp}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=drain_n}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M6 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l19 lab=if_p}
C {lab_pin.sym} 480 200 0 0 {name=l20 lab=lo_gn}
C {lab_pin.sym} 520 230 0 0 {name=l21 lab=drain_n}
C {lab_pin.sym} 520 200 0 0 {name=l22 lab=vss}
T {M4 to M6 match M3} 560 220 0 0 0.2 0.2 {}

T {transconductor} -420 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=drain_p}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=rf_gp}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=src_p}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
T {192u at 1.25 mA: gm near 17 mS in moderate inversion} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=drain_n}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=rf_gn}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=src_n}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=vss}
T {matches M1} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 430 0 0 {name=CP1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -200 400 0 0 {name=l31 lab=rf_gp}
C {lab_pin.sym} -200 460 0 0 {name=l32 lab=src_p}
T {Cp 0.15 pF gate to source: w^2 (Cgs + Cp) Ls near 0.3, little gain spent} -400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 430 0 0 {name=CP2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 400 0 0 {name=l33 lab=rf_gn}
C {lab_pin.sym} 600 460 0 0 {name=l34 lab=src_n}
T {matches CP1} 620 470 0 0 0.2 0.2 {}

