v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=CKP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=CKN}
C {opin.sym} -400 120 0 0 {name=p3 lab=IP}
C {opin.sym} -400 160 0 0 {name=p4 lab=IN}
C {opin.sym} -400 200 0 0 {name=p5 lab=QP}
C {opin.sym} -400 240 0 0 {name=p6 lab=QN}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MD1 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {dynamic load, long for low hold leakage} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MD2 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 200 0 0 {name=l6 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 340 230 0 0 {name=l7 sig_type=std_logic lab=IP}
C {lab_pin.sym} 340 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {dynamic load, long for low hold leakage} 370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MS1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 200 0 0 {name=l10 sig_type=std_logic lab=QN}
C {lab_pin.sym} 660 230 0 0 {name=l11 sig_type=std_logic lab=SAMPLE_M}
C {lab_pin.sym} 660 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {sample pair, overrides MH} 690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MS2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l13 sig_type=std_logic lab=IP}
C {lab_pin.sym} 940 200 0 0 {name=l14 sig_type=std_logic lab=QP}
C {lab_pin.sym} 980 230 0 0 {name=l15 sig_type=std_logic lab=SAMPLE_M}
C {lab_pin.sym} 980 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sample pair, overrides MH} 1010 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MC1 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l17 sig_type=std_logic lab=SAMPLE_M}
C {lab_pin.sym} 1260 200 0 0 {name=l18 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1300 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {clocked tail, speed at ss_cold} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MH1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1580 200 0 0 {name=l22 sig_type=std_logic lab=IP}
C {lab_pin.sym} 1620 230 0 0 {name=l23 sig_type=std_logic lab=HOLD_M}
C {lab_pin.sym} 1620 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {regeneration, half of MS} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MH2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l25 sig_type=std_logic lab=IP}
C {lab_pin.sym} 1900 200 0 0 {name=l26 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1940 230 0 0 {name=l27 sig_type=std_logic lab=HOLD_M}
C {lab_pin.sym} 1940 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {regeneration, half of MS} 1970 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MC2 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 0 {name=l29 sig_type=std_logic lab=HOLD_M}
C {lab_pin.sym} 2220 200 0 0 {name=l30 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 2260 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {clocked tail of MH} 2290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MD3 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 460 0 0 {name=l34 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 20 490 0 0 {name=l35 sig_type=std_logic lab=QN}
C {lab_pin.sym} 20 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {dynamic load, long for low hold leakage} 50 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 460 0 0 {name=MD4 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 460 0 0 {name=l38 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 340 490 0 0 {name=l39 sig_type=std_logic lab=QP}
C {lab_pin.sym} 340 460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {dynamic load, long for low hold leakage} 370 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 0 {name=MS3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l41 sig_type=std_logic lab=QN}
C {lab_pin.sym} 620 460 0 0 {name=l42 sig_type=std_logic lab=IP}
C {lab_pin.sym} 660 490 0 0 {name=l43 sig_type=std_logic lab=SAMPLE_S}
C {lab_pin.sym} 660 460 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {sample pair, overrides MH} 690 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 0 {name=MS4 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l45 sig_type=std_logic lab=QP}
C {lab_pin.sym} 940 460 0 0 {name=l46 sig_type=std_logic lab=IN}
C {lab_pin.sym} 980 490 0 0 {name=l47 sig_type=std_logic lab=SAMPLE_S}
C {lab_pin.sym} 980 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {sample pair, overrides MH} 1010 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 460 0 0 {name=MC3 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l49 sig_type=std_logic lab=SAMPLE_S}
C {lab_pin.sym} 1260 460 0 0 {name=l50 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1300 490 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 460 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {clocked tail, speed at ss_cold} 1330 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=MH3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l53 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1580 460 0 0 {name=l54 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1620 490 0 0 {name=l55 sig_type=std_logic lab=HOLD_S}
C {lab_pin.sym} 1620 460 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {regeneration, half of MS} 1650 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 460 0 0 {name=MH4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 430 0 0 {name=l57 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1900 460 0 0 {name=l58 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1940 490 0 0 {name=l59 sig_type=std_logic lab=HOLD_S}
C {lab_pin.sym} 1940 460 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {regeneration, half of MS} 1970 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 460 0 0 {name=MC4 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 430 0 0 {name=l61 sig_type=std_logic lab=HOLD_S}
C {lab_pin.sym} 2220 460 0 0 {name=l62 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 2260 490 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 460 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {clocked tail of MH} 2290 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l65 sig_type=std_logic lab=IP}
C {lab_pin.sym} 0 750 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {output route} 50 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 720 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l67 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 750 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {output route} 370 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 720 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l69 sig_type=std_logic lab=QP}
C {lab_pin.sym} 640 750 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {output route} 690 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 720 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 690 0 0 {name=l71 sig_type=std_logic lab=QN}
C {lab_pin.sym} 960 750 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {output route} 1010 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 720 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l73 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1280 750 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {clock spine} 1330 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 720 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l75 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1600 750 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {clock spine} 1650 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 720 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 690 0 0 {name=l77 sig_type=std_logic lab=SAMPLE_M}
C {lab_pin.sym} 1920 750 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {local} 1970 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 720 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 690 0 0 {name=l79 sig_type=std_logic lab=HOLD_M}
C {lab_pin.sym} 2240 750 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {local} 2290 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 980 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l81 sig_type=std_logic lab=SAMPLE_S}
C {lab_pin.sym} 0 1010 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {local} 50 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 980 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l83 sig_type=std_logic lab=HOLD_S}
C {lab_pin.sym} 320 1010 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {local} 370 920 0 0 0.2 0.2 {}
