v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=== input_network.sch === RF and LO coupling with gate bias} -400 -520 0 0 0.4 0.4 {}
T {coupling} -400 -440 0 0 0.3 0.3 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -700 -220 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -700 -180 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -700 -140 0 0 {name=p5 lab=rf_gp}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=rf_gn}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=lo_gp}
C {iopin.sym} -700 -20 0 0 {name=p8 lab=lo_gn}
C {iopin.sym} -700 20 0 0 {name=p9 lab=vb_gm}
C {iopin.sym} -700 60 0 0 {name=p10 lab=vb_lo}
C {iopin.sym} -700 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -300 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -330 0 0 {name=l1 lab=rf_p}
C {lab_pin.sym} -400 -270 0 0 {name=l2 lab=rf_gp}
