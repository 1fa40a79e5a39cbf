v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=== bias_gen.sch === constant-gm bias with start-up and replicas ===} -1000 -760 0 0 0.4 0.4 {}
T {ports} -1000 -360 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1000 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -1000 -220 0 0 {name=p3 lab=gm_en}
C {iopin.sym} -1000 -180 0 0 {name=p4 lab=vb_gm}
C {iopin.sym} -1000 -140 0 0 {name=p5 lab=vb_lo}
C {iopin.sym} -1000 -100 0 0 {name=p6 lab=vb_det}

T {beta multiplier, K = 4} -640 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -500 0 0 {name=MP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -530 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -620 -500 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} -580 -470 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} -580 -500 0 0 {name=l4 lab=vdda}
T {4 fingers of 5 uA; every mirror output is counted in these fingers} -560 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} -420 -500 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} -380 -470 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} -380 -500 0 0 {name=l8 lab=vdda}
T {matches MP1, 1:1} -360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -620 -300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} -580 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -580 -300 0 0 {name=l12 lab=vss}
T {unit device; l = 1u keeps it in strong inversion} -560 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MN2A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} -420 -300 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} -380 -270 0 0 {name=l15 lab=degen}
C {lab_pin.sym} -380 -300 0 0 {name=l16 lab=vss}
T {K = 4 as four repeated units} -360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -300 0 0 {name=MN2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -330 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} -260 -300 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} -220 -270 0 0 {name=l19 lab=degen}
C {lab_pin.sym} -220 -300 0 0 {name=l20 lab=vss}
T {matches MN1} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -300 0 0 {name=MN2C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -330 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} -100 -300 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} -60 -270 0 0 {name=l23 lab=degen}
C {lab_pin.sym} -60 -300 0 0 {name=l24 lab=vss}
T {matches MN1} -40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -300 0 0 {name=MN2D l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 60 -300 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 100 -270 0 0 {name=l27 lab=degen}
C {lab_pin.sym} 100 -300 0 0 {name=l28 lab=vss}
T {matches MN1} 120 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -120 0 0 {name=RS w=1u l=19.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -150 0 0 {name=l29 lab=degen}
C {lab_pin.sym} -380 -90 0 0 {name=l30 lab=vss}
T {sets the 20 uA unit at tt; gm of MN1 tracks 1/RS} -360 -130 0 0 0.2 0.2 {}

T {start-up} 300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 280 -500 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 320 -470 0 0 {name=l33 lab=startup_sense}
C {lab_pin.sym} 320 -500 0 0 {name=l34 lab=vdda}
T {weak pull-up, about 1 uA} 340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l35 lab=startup_sense}
C {lab_pin.sym} 280 -300 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 320 -270 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l38 lab=vss}
T {outruns MS1 once nbias is up} 340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l39 lab=pbias}
C {lab_pin.sym} 480 -300 0 0 {name=l40 lab=startup_sense}
C {lab_pin.sym} 520 -270 0 0 {name=l41 lab=startup_source}
C {lab_pin.sym} 520 -300 0 0 {name=l42 lab=vss}
T {pulls pbias down while the loop is off} 540 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -120 0 0 {name=RSU w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -150 0 0 {name=l43 lab=startup_source}
C {lab_pin.sym} 520 -90 0 0 {name=l44 lab=vss}
T {10 kohm limits the kick; its drop shows the branch current} 540 -130 0 0 0.2 0.2 {}

T {quad bias vb_lo} 900 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MP3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 880 -500 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 920 -470 0 0 {name=l47 lab=vb_lo}
C {lab_pin.sym} 920 -500 0 0 {name=l48 lab=vdda}
T {4 fingers, 20 uA} 940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MN3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l49 lab=vb_lo}
C {lab_pin.sym} 880 -300 0 0 {name=l50 lab=vb_lo}
C {lab_pin.sym} 920 -270 0 0 {name=l51 lab=lo_source}
C {lab_pin.sym} 920 -300 0 0 {name=l52 lab=vss}
T {quad replica at the quad's density at the LO crossing (12.5 uA/um)} 940 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -120 0 0 {name=RLO w=1u l=69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -150 0 0 {name=l53 lab=lo_source}
C {lab_pin.sym} 920 -90 0 0 {name=l54 lab=vss}
T {unit current times RLO tracks the Gm overdrive and sets M1's Vds} 940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -120 0 0 {name=CLO model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 0 {name=l55 lab=vb_lo}
C {lab_pin.sym} 1100 -90 0 0 {name=l56 lab=vss}
T {1 pF takes up the LO that leaks back through the gate resistors} 1120 -130 0 0 0.2 0.2 {}

T {transconductor bias vb_gm} 1500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MP4 l=1u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1480 -500 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 1520 -470 0 0 {name=l59 lab=replica_feed}
C {lab_pin.sym} 1520 -500 0 0 {name=l60 lab=vdda}
T {30 fingers, 150 uA: 1/16 of the 2.4 mA in each M1, which keeps the quad linear} 1540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -380 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 0 {name=l61 lab=replica_feed}
C {lab_pin.sym} 1480 -380 0 0 {name=l62 lab=gm_off}
C {lab_pin.sym} 1520 -350 0 0 {name=l63 lab=vb_gm}
C {lab_pin.sym} 1520 -380 0 0 {name=l64 lab=vdda}
T {enable switch; its source sits near vdda, so it conducts at ss_cold} 1540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 0 {name=l65 lab=vb_gm}
C {lab_pin.sym} 1480 -260 0 0 {name=l66 lab=vb_lo}
C {lab_pin.sym} 1520 -230 0 0 {name=l67 lab=replica_drain}
C {lab_pin.sym} 1520 -260 0 0 {name=l68 lab=vss}
T {quad replica, two quad devices over 16} 1540 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -140 0 0 {name=MN5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=l69 lab=replica_drain}
C {lab_pin.sym} 1480 -140 0 0 {name=l70 lab=vb_gm}
C {lab_pin.sym} 1520 -110 0 0 {name=l71 lab=replica_source}
C {lab_pin.sym} 1520 -140 0 0 {name=l72 lab=vss}
T {M1 replica, 1/16 in M1's 4u fingers} 1540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 40 0 0 {name=RDG w=10u l=0.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 10 0 0 {name=l73 lab=replica_source}
C {lab_pin.sym} 1520 70 0 0 {name=l74 lab=vss}
T {31 ohm, 16 times the coil's 1.96 ohm} 1540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -260 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -290 0 0 {name=l75 lab=vb_gm}
C {lab_pin.sym} 1780 -260 0 0 {name=l76 lab=gm_off}
C {lab_pin.sym} 1820 -230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1820 -260 0 0 {name=l78 lab=vss}
T {holds vb_gm at vss while disabled} 1840 -280 0 0 0.2 0.2 {}

T {detector bias vb_det} 2200 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=MP6 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 2180 -500 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} 2220 -470 0 0 {name=l81 lab=vb_det}
C {lab_pin.sym} 2220 -500 0 0 {name=l82 lab=vdda}
T {4 fingers, 20 uA} 2240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MN6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l83 lab=vb_det}
C {lab_pin.sym} 2180 -300 0 0 {name=l84 lab=vb_det}
C {lab_pin.sym} 2220 -270 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2220 -300 0 0 {name=l86 lab=vss}
T {detector unit diode} 2240 -360 0 0 0.2 0.2 {}

T {enable} 2600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 2580 -500 0 0 {name=l88 lab=gm_en}
C {lab_pin.sym} 2620 -470 0 0 {name=l89 lab=gm_off}
C {lab_pin.sym} 2620 -500 0 0 {name=l90 lab=vdda}
T {inverter, small: it drives two gates} 2640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l91 lab=gm_off}
C {lab_pin.sym} 2580 -300 0 0 {name=l92 lab=gm_en}
C {lab_pin.sym} 2620 -270 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2620 -300 0 0 {name=l94 lab=vss}
T {inverter} 2640 -360 0 0 0.2 0.2 {}

T {estimated wiring} -640 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} -200 330 0 0 {name=l96 lab=vss}
T {mirror gate line} -180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 100 330 0 0 {name=l98 lab=vss}
T {core} 120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l99 lab=vb_gm}
C {lab_pin.sym} 400 330 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l101 lab=vb_lo}
C {lab_pin.sym} 700 330 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l103 lab=vb_det}
C {lab_pin.sym} 1000 330 0 0 {name=l104 lab=vss}
T {outputs inside the cell; the routes to the loads are in the level above} 1020 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l105 lab=replica_drain}
C {lab_pin.sym} 1300 330 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l107 lab=gm_off}
C {lab_pin.sym} 1600 330 0 0 {name=l108 lab=vss}
