v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=== bias_gen.sch === constant-gm bias with start-up and replicas ===} -1500 -1140 0 0 0.4 0.4 {}
T {ports} -1500 -540 0 0 0.3 0.3 {}
C {iopin.sym} -1500 -450 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1500 -390 0 0 {name=p2 lab=vss}
C {iopin.sym} -1500 -330 0 0 {name=p3 lab=gm_en}
C {iopin.sym} -1500 -270 0 0 {name=p4 lab=vb_gm}
C {iopin.sym} -1500 -210 0 0 {name=p5 lab=vb_lo}
C {iopin.sym} -1500 -150 0 0 {name=p6 lab=vb_det}

T {beta multiplier, K = 4} -960 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -750 0 0 {name=MP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -880 -780 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -920 -750 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} -880 -720 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} -880 -750 0 1 {name=l4 lab=vdda}
T {MP1  16u / 1u, ng 4} -920 -705 0 0 0.2 0.2 {}
T {4 fingers of 5 uA; every} -920 -689 0 0 0.2 0.2 {}
T {mirror output is counted in} -920 -673 0 0 0.2 0.2 {}
T {these fingers} -920 -657 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -750 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -580 -780 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -620 -750 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} -580 -720 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} -580 -750 0 1 {name=l8 lab=vdda}
T {MP2  16u / 1u, ng 4} -620 -705 0 0 0.2 0.2 {}
T {matches MP1, 1:1} -620 -689 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -450 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -880 -480 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -920 -450 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} -880 -420 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -880 -450 0 1 {name=l12 lab=vss}
T {MN1  4u / 1u} -920 -405 0 0 0.2 0.2 {}
T {unit device; l = 1u keeps it} -920 -389 0 0 0.2 0.2 {}
T {in strong inversion} -920 -373 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -450 0 0 {name=MN2A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -580 -480 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} -620 -450 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} -580 -420 0 1 {name=l15 lab=degen}
C {lab_pin.sym} -580 -450 0 1 {name=l16 lab=vss}
T {MN2A  4u / 1u} -620 -405 0 0 0.2 0.2 {}
T {K = 4 as four repeated units} -620 -389 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -450 0 0 {name=MN2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -340 -480 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} -380 -450 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} -340 -420 0 1 {name=l19 lab=degen}
C {lab_pin.sym} -340 -450 0 1 {name=l20 lab=vss}
T {MN2B  4u / 1u} -380 -405 0 0 0.2 0.2 {}
T {matches MN1} -380 -389 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -450 0 0 {name=MN2C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -100 -480 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} -140 -450 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} -100 -420 0 1 {name=l23 lab=degen}
C {lab_pin.sym} -100 -450 0 1 {name=l24 lab=vss}
T {MN2C  4u / 1u} -140 -405 0 0 0.2 0.2 {}
T {matches MN1} -140 -389 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -450 0 0 {name=MN2D l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 140 -480 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 100 -450 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 140 -420 0 1 {name=l27 lab=degen}
C {lab_pin.sym} 140 -450 0 1 {name=l28 lab=vss}
T {MN2D  4u / 1u} 100 -405 0 0 0.2 0.2 {}
T {matches MN1} 100 -389 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -570 -180 0 0 {name=RS w=1u l=19.8u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_pin.sym} -570 -210 0 0 {name=l29 lab=degen}
C {lab_pin.sym} -570 -150 0 0 {name=l30 lab=vss}
T {RS  1u / 19.8u} -550 -200 0 0 0.2 0.2 {}
T {sets the 20 uA unit at tt; gm} -550 -184 0 0 0.2 0.2 {}
T {of MN1 tracks 1/RS} -550 -168 0 0 0.2 0.2 {}

T {start-up} 450 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -750 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 470 -780 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 430 -750 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 470 -720 0 1 {name=l33 lab=startup_sense}
C {lab_pin.sym} 470 -750 0 1 {name=l34 lab=vdda}
T {MS1  0.5u / 10u} 430 -705 0 0 0.2 0.2 {}
T {weak pull-up, about 1 uA} 430 -689 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -450 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 470 -480 0 1 {name=l35 lab=startup_sense}
C {lab_pin.sym} 430 -450 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 470 -420 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 470 -450 0 1 {name=l38 lab=vss}
T {MS2  1u / 1u} 430 -405 0 0 0.2 0.2 {}
T {outruns MS1 once nbias is up} 430 -389 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -450 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 770 -480 0 1 {name=l39 lab=pbias}
C {lab_pin.sym} 730 -450 0 0 {name=l40 lab=startup_sense}
C {lab_pin.sym} 770 -420 0 1 {name=l41 lab=startup_source}
C {lab_pin.sym} 770 -450 0 1 {name=l42 lab=vss}
T {MS3  1u / 0.5u} 730 -405 0 0 0.2 0.2 {}
T {pulls pbias down while the} 730 -389 0 0 0.2 0.2 {}
T {loop is off} 730 -373 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 -180 0 0 {name=RSU w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_pin.sym} 780 -210 0 0 {name=l43 lab=startup_source}
C {lab_pin.sym} 780 -150 0 0 {name=l44 lab=vss}
T {RSU  0.5u / 19u} 800 -200 0 0 0.2 0.2 {}
T {10 kohm limits the kick; its} 800 -184 0 0 0.2 0.2 {}
T {drop shows the branch current} 800 -168 0 0 0.2 0.2 {}

T {quad bias vb_lo} 1350 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -750 0 0 {name=MP3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1370 -780 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1330 -750 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1370 -720 0 1 {name=l47 lab=vb_lo}
C {lab_pin.sym} 1370 -750 0 1 {name=l48 lab=vdda}
T {MP3  16u / 1u, ng 4} 1330 -705 0 0 0.2 0.2 {}
T {4 fingers, 20 uA} 1330 -689 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -450 0 0 {name=MN3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1370 -480 0 1 {name=l49 lab=vb_lo}
C {lab_pin.sym} 1330 -450 0 0 {name=l50 lab=vb_lo}
C {lab_pin.sym} 1370 -420 0 1 {name=l51 lab=lo_source}
C {lab_pin.sym} 1370 -450 0 1 {name=l52 lab=vss}
T {MN3  1.6u / 0.13u} 1330 -405 0 0 0.2 0.2 {}
T {quad replica at the quad's} 1330 -389 0 0 0.2 0.2 {}
T {density at the LO crossing} 1330 -373 0 0 0.2 0.2 {}
T {(12.5 uA/um)} 1330 -357 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 -180 0 0 {name=RLO w=1u l=69u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_pin.sym} 1380 -210 0 0 {name=l53 lab=lo_source}
C {lab_pin.sym} 1380 -150 0 0 {name=l54 lab=vss}
T {RLO  1u / 69u} 1400 -200 0 0 0.2 0.2 {}
T {unit current times RLO tracks} 1400 -184 0 0 0.2 0.2 {}
T {the Gm overdrive and sets M1's} 1400 -168 0 0 0.2 0.2 {}
T {Vds} 1400 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 -180 0 0 {name=CLO model=cap_cmim w=26u l=26u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1650 -210 0 0 {name=l55 lab=vb_lo}
C {lab_pin.sym} 1650 -150 0 0 {name=l56 lab=vss}
T {CLO  26u x 26u} 1670 -200 0 0 0.2 0.2 {}
T {1 pF takes up the LO that} 1670 -184 0 0 0.2 0.2 {}
T {leaks back through the gate} 1670 -168 0 0 0.2 0.2 {}
T {resistors} 1670 -152 0 0 0.2 0.2 {}

T {transconductor bias vb_gm} 2250 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -750 0 0 {name=MP4 l=1u w=100u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2270 -780 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 2230 -750 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 2270 -720 0 1 {name=l59 lab=replica_feed}
C {lab_pin.sym} 2270 -750 0 1 {name=l60 lab=vdda}
T {MP4  100u / 1u, ng 25} 2230 -705 0 0 0.2 0.2 {}
T {25 fingers, 125 uA: 1/16 of} 2230 -689 0 0 0.2 0.2 {}
T {the 2.1 mA in each M1, which} 2230 -673 0 0 0.2 0.2 {}
T {keeps the quad linear} 2230 -657 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -570 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2270 -600 0 1 {name=l61 lab=replica_feed}
C {lab_pin.sym} 2230 -570 0 0 {name=l62 lab=gm_off}
C {lab_pin.sym} 2270 -540 0 1 {name=l63 lab=vb_gm}
C {lab_pin.sym} 2270 -570 0 1 {name=l64 lab=vdda}
T {MP5  4u / 0.13u} 2230 -525 0 0 0.2 0.2 {}
T {enable switch; its source sits} 2230 -509 0 0 0.2 0.2 {}
T {near vdda, so it conducts at} 2230 -493 0 0 0.2 0.2 {}
T {ss_cold} 2230 -477 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -390 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2270 -420 0 1 {name=l65 lab=vb_gm}
C {lab_pin.sym} 2230 -390 0 0 {name=l66 lab=vb_lo}
C {lab_pin.sym} 2270 -360 0 1 {name=l67 lab=replica_drain}
C {lab_pin.sym} 2270 -390 0 1 {name=l68 lab=vss}
T {MN4  6u / 0.13u, ng 2} 2230 -345 0 0 0.2 0.2 {}
T {quad replica, two quad devices} 2230 -329 0 0 0.2 0.2 {}
T {over 16} 2230 -313 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -210 0 0 {name=MN5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2270 -240 0 1 {name=l69 lab=replica_drain}
C {lab_pin.sym} 2230 -210 0 0 {name=l70 lab=vb_gm}
C {lab_pin.sym} 2270 -180 0 1 {name=l71 lab=replica_source}
C {lab_pin.sym} 2270 -210 0 1 {name=l72 lab=vss}
T {MN5  12u / 0.13u, ng 3} 2230 -165 0 0 0.2 0.2 {}
T {M1 replica, 1/16 in M1's 4u} 2230 -149 0 0 0.2 0.2 {}
T {fingers} 2230 -133 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 60 0 0 {name=RDG w=10u l=0.94u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_pin.sym} 2280 30 0 0 {name=l73 lab=replica_source}
C {lab_pin.sym} 2280 90 0 0 {name=l74 lab=vss}
T {RDG  10u / 0.94u} 2300 40 0 0 0.2 0.2 {}
T {31 ohm, 16 times the coil's} 2300 56 0 0 0.2 0.2 {}
T {1.96 ohm} 2300 72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -390 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2720 -420 0 1 {name=l75 lab=vb_gm}
C {lab_pin.sym} 2680 -390 0 0 {name=l76 lab=gm_off}
C {lab_pin.sym} 2720 -360 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2720 -390 0 1 {name=l78 lab=vss}
T {MN8  2u / 0.13u} 2680 -345 0 0 0.2 0.2 {}
T {holds vb_gm at vss while} 2680 -329 0 0 0.2 0.2 {}
T {disabled} 2680 -313 0 0 0.2 0.2 {}

T {detector bias vb_det} 3300 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -750 0 0 {name=MP6 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3320 -780 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 3280 -750 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} 3320 -720 0 1 {name=l81 lab=vb_det}
C {lab_pin.sym} 3320 -750 0 1 {name=l82 lab=vdda}
T {MP6  16u / 1u, ng 4} 3280 -705 0 0 0.2 0.2 {}
T {4 fingers, 20 uA} 3280 -689 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -450 0 0 {name=MN6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3320 -480 0 1 {name=l83 lab=vb_det}
C {lab_pin.sym} 3280 -450 0 0 {name=l84 lab=vb_det}
C {lab_pin.sym} 3320 -420 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3320 -450 0 1 {name=l86 lab=vss}
T {MN6  2u / 1u} 3280 -405 0 0 0.2 0.2 {}
T {detector unit diode} 3280 -389 0 0 0.2 0.2 {}

T {enable} 3900 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -750 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3920 -780 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 3880 -750 0 0 {name=l88 lab=gm_en}
C {lab_pin.sym} 3920 -720 0 1 {name=l89 lab=gm_off}
C {lab_pin.sym} 3920 -750 0 1 {name=l90 lab=vdda}
T {MP7  1u / 0.13u} 3880 -705 0 0 0.2 0.2 {}
T {inverter, small: it drives two} 3880 -689 0 0 0.2 0.2 {}
T {gates} 3880 -673 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -450 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3920 -480 0 1 {name=l91 lab=gm_off}
C {lab_pin.sym} 3880 -450 0 0 {name=l92 lab=gm_en}
C {lab_pin.sym} 3920 -420 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 3920 -450 0 1 {name=l94 lab=vss}
T {MN7  0.5u / 0.13u} 3880 -405 0 0 0.2 0.2 {}
T {inverter} 3880 -389 0 0 0.2 0.2 {}

T {estimated wiring} -960 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 450 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -300 420 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} -300 480 0 0 {name=l96 lab=vss}
T {CW1  10f} -280 430 0 0 0.2 0.2 {}
T {mirror gate line} -280 446 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 450 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 150 420 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 150 480 0 0 {name=l98 lab=vss}
T {CW2  3f} 170 430 0 0 0.2 0.2 {}
T {core} 170 446 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 450 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 600 420 0 0 {name=l99 lab=vb_gm}
C {lab_pin.sym} 600 480 0 0 {name=l100 lab=vss}
T {CW3  10f} 620 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 450 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1050 420 0 0 {name=l101 lab=vb_lo}
C {lab_pin.sym} 1050 480 0 0 {name=l102 lab=vss}
T {CW4  10f} 1070 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 450 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1500 420 0 0 {name=l103 lab=vb_det}
C {lab_pin.sym} 1500 480 0 0 {name=l104 lab=vss}
T {CW5  5f} 1520 430 0 0 0.2 0.2 {}
T {outputs inside the cell; the} 1520 446 0 0 0.2 0.2 {}
T {routes to the loads are in the} 1520 462 0 0 0.2 0.2 {}
T {level above} 1520 478 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 450 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1950 420 0 0 {name=l105 lab=replica_drain}
C {lab_pin.sym} 1950 480 0 0 {name=l106 lab=vss}
T {CW6  5f} 1970 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 450 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2400 420 0 0 {name=l107 lab=gm_off}
C {lab_pin.sym} 2400 480 0 0 {name=l108 lab=vss}
T {CW7  5f} 2420 430 0 0 0.2 0.2 {}
