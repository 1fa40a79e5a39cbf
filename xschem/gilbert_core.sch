v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert_core   Gilbert core with Cp-linearized transconductor} -150 -640 0 0 0.45 0.45 {}
C {iopin.sym} -160 -520 0 1 {name=p1 lab=vdda}
C {iopin.sym} -160 190 0 1 {name=p2 lab=vss}
C {iopin.sym} -160 -20 0 1 {name=p3 lab=rf_gp}
C {iopin.sym} 880 -20 0 0 {name=p4 lab=rf_gn}
C {iopin.sym} 120 190 1 0 {name=p5 lab=src_p}
C {iopin.sym} 600 190 1 0 {name=p6 lab=src_n}
C {iopin.sym} -160 -440 0 1 {name=p7 lab=lo_gp}
C {iopin.sym} -160 -410 0 1 {name=p8 lab=lo_gn}
C {iopin.sym} -160 -300 0 1 {name=p9 lab=if_p}
C {iopin.sym} 880 -300 0 0 {name=p10 lab=if_n}

T {loads} 300 -580 0 0 0.3 0.3 {}
N -160 -520 720 -520 {lab=vdda}
N 0 -520 0 -490 {lab=vdda}
N 720 -520 720 -490 {lab=vdda}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RL1 w=8u l=3.27u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 720 -460 0 0 {name=RL2 w=8u l=3.27u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RL1  rppd 8u / 3.27u} 20 -485 0 0 0.25 0.25 {}
T {about 115 ohm, 0.31 V drop at 3.0 mA} 20 -462 0 0 0.2 0.2 {}
T {hot with bcs resistors} 20 -444 0 0 0.2 0.2 {}
T {RL2  matches RL1} 740 -485 0 0 0.25 0.25 {}

N 0 -430 0 -190 {lab=if_p}
N 720 -430 720 -190 {lab=if_n}
N 0 -370 330 -370 {lab=if_p}
N 390 -370 720 -370 {lab=if_n}
N -160 -300 0 -300 {lab=if_p}
N 720 -300 880 -300 {lab=if_n}
C {sg13g2_pr/cap_cmim.sym} 360 -370 3 0 {name=CIF model=cap_cmim w=30u l=30u m=1 spiceprefix=X hide_texts=true}
T {CIF  cap_cmim 30u x 30u} 290 -420 0 0 0.25 0.25 {}
T {1.4 pF, filters the LO residue} 290 -345 0 0 0.2 0.2 {}
T {with the IF pole near 0.45 GHz} 290 -327 0 0 0.2 0.2 {}

T {switching quad} 300 -290 0 0 0.3 0.3 {}
N 0 -230 480 -230 {lab=if_p}
N 480 -230 480 -190 {lab=if_p}
N 240 -260 720 -260 {lab=if_n}
N 240 -260 240 -190 {lab=if_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -160 0 0 {name=M3 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -160 0 0 {name=M4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M5 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 0 {name=M6 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N -80 -160 -40 -160 {lab=lo_gp}
N 160 -160 200 -160 {lab=lo_gn}
N 400 -160 440 -160 {lab=lo_gn}
N 640 -160 680 -160 {lab=lo_gp}
C {lab_pin.sym} -80 -160 0 0 {name=l1 lab=lo_gp}
C {lab_pin.sym} 160 -160 0 0 {name=l2 lab=lo_gn}
C {lab_pin.sym} 400 -160 0 0 {name=l3 lab=lo_gn}
C {lab_pin.sym} 640 -160 0 0 {name=l4 lab=lo_gp}
C {lab_pin.sym} 0 -160 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 240 -160 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 480 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 -160 0 1 {name=l8 lab=vss}
T {M3  48u / 0.13u, ng 12} 10 -210 0 0 0.2 0.2 {}
T {M4  as M3} 250 -210 0 0 0.2 0.2 {}
T {M6  as M3} 490 -210 0 0 0.2 0.2 {}
T {M5  as M3} 730 -210 0 0 0.2 0.2 {}
T {4u fingers, full commutation} 770 -170 0 0 0.2 0.2 {}
T {from the 0 dBm LO} 770 -152 0 0 0.2 0.2 {}

N 0 -130 0 -100 {lab=drain_p}
N 240 -130 240 -100 {lab=drain_p}
N 0 -100 240 -100 {lab=drain_p}
N 480 -130 480 -100 {lab=drain_n}
N 720 -130 720 -100 {lab=drain_n}
N 480 -100 720 -100 {lab=drain_n}
C {lab_wire.sym} 60 -100 0 0 {name=l9 lab=drain_p}
C {lab_wire.sym} 540 -100 0 0 {name=l10 lab=drain_n}

T {transconductor} 300 10 0 0 0.3 0.3 {}
N 120 -100 120 -50 {lab=drain_p}
N 600 -100 600 -50 {lab=drain_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -20 0 0 {name=M1 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -20 0 1 {name=M2 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 120 -20 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 600 -20 0 0 {name=l12 lab=vss}
T {M1  192u / 0.13u, ng 48} 150 -75 0 0 0.2 0.2 {}
T {gm near 29 mS at 2.35 mA} 150 -57 0 0 0.2 0.2 {}
T {M2  as M1} 460 -75 0 0 0.2 0.2 {}
N -160 -20 20 -20 {lab=rf_gp}
N 20 -20 80 -20 {lab=rf_gp}
N 640 -20 700 -20 {lab=rf_gn}
N 700 -20 880 -20 {lab=rf_gn}
N 20 -20 20 40 {lab=rf_gp}
N 700 -20 700 40 {lab=rf_gn}
C {sg13g2_pr/cap_cmim.sym} 20 70 0 0 {name=CP1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 700 70 0 0 {name=CP2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X hide_texts=true}
T {CP1  cap_cmim 10u x 10u} -150 50 0 0 0.2 0.2 {}
T {0.15 pF gate to source} -150 68 0 0 0.2 0.2 {}
T {CP2  as CP1} 740 50 0 0 0.2 0.2 {}
N 120 10 120 100 {lab=src_p}
N 20 100 120 100 {lab=src_p}
N 600 10 600 100 {lab=src_n}
N 600 100 700 100 {lab=src_n}
N 120 100 120 190 {lab=src_p}
N 600 100 600 190 {lab=src_n}
T {to the degeneration coils} 300 150 0 0 0.2 0.2 {}
