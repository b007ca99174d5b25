v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -400 120 0 0 {name=p3 lab=CKP}
C {opin.sym} -400 160 0 0 {name=p4 lab=CKN}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VBCK}
C {iopin.sym} -400 240 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD25}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MREF l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDD25}
T {IB 0.45 V below VDD25} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MMIR l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} 300 200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 230 0 0 {name=l7 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 340 200 0 0 {name=l8 sig_type=std_logic lab=VDD25}
T {20 uA, 2 Vbe below} 370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 200 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 170 0 0 {name=l9 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 620 200 0 0 {name=l10 sig_type=std_logic lab=TAIL_BASE}
C {lab_pin.sym} 660 230 0 0 {name=l11 sig_type=std_logic lab=REF_EMITTER}
C {lab_pin.sym} 660 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail reference} 690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=RREF w=0.5e-6 l=21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l13 sig_type=std_logic lab=REF_EMITTER}
C {lab_pin.sym} 960 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {11k, 0.22 V degeneration} 1010 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 200 0 0 {name=QHELP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 170 0 0 {name=l15 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} 1260 200 0 0 {name=l16 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1300 230 0 0 {name=l17 sig_type=std_logic lab=TAIL_BASE}
C {lab_pin.sym} 1300 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {base current helper} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RHELP w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l19 sig_type=std_logic lab=TAIL_BASE}
C {lab_pin.sym} 1600 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {50k, helper bias} 1650 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 460 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} -20 460 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 490 0 0 {name=l23 sig_type=std_logic lab=EMITTER_P}
C {lab_pin.sym} 20 460 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {follower, 0.6 mA} 50 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 460 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 340 430 0 0 {name=l25 sig_type=std_logic lab=EMITTER_P}
C {lab_pin.sym} 300 460 0 0 {name=l26 sig_type=std_logic lab=TAIL_BASE}
C {lab_pin.sym} 340 490 0 0 {name=l27 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 340 460 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {tail, 30x reference} 370 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 460 0 0 {name=RT1 w=2e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 430 0 0 {name=l29 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 640 490 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {250 ohm, 0.15 V} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 460 0 0 {name=CC1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 430 0 0 {name=l31 sig_type=std_logic lab=EMITTER_P}
C {lab_pin.sym} 960 490 0 0 {name=l32 sig_type=std_logic lab=CKP}
T {1.2 pF, 10x divider clock load} 1010 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 460 0 0 {name=RB1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 430 0 0 {name=l33 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1280 490 0 0 {name=l34 sig_type=std_logic lab=VBCK}
T {20k, corner 7 MHz} 1330 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 460 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 430 0 0 {name=l35 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} 1580 460 0 0 {name=l36 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1620 490 0 0 {name=l37 sig_type=std_logic lab=EMITTER_N}
C {lab_pin.sym} 1620 460 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {follower, 0.6 mA} 1650 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 720 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 690 0 0 {name=l39 sig_type=std_logic lab=EMITTER_N}
C {lab_pin.sym} -20 720 0 0 {name=l40 sig_type=std_logic lab=TAIL_BASE}
C {lab_pin.sym} 20 750 0 0 {name=l41 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 20 720 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {tail, 30x reference} 50 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 720 0 0 {name=RT2 w=2e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 690 0 0 {name=l43 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 320 750 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {250 ohm, 0.15 V} 370 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 720 0 0 {name=CC2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l45 sig_type=std_logic lab=EMITTER_N}
C {lab_pin.sym} 640 750 0 0 {name=l46 sig_type=std_logic lab=CKN}
T {1.2 pF, 10x divider clock load} 690 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=RB2 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 690 0 0 {name=l47 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 960 750 0 0 {name=l48 sig_type=std_logic lab=VBCK}
T {20k, corner 7 MHz} 1010 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 720 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l49 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1280 750 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {ring route} 1330 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 720 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l51 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1600 750 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {ring route} 1650 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 980 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l53 sig_type=std_logic lab=EMITTER_P}
C {lab_pin.sym} 0 1010 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {local} 50 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 980 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l55 sig_type=std_logic lab=EMITTER_N}
C {lab_pin.sym} 320 1010 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {local} 370 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 980 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 950 0 0 {name=l57 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 640 1010 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {route to divider} 690 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 980 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 950 0 0 {name=l59 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 960 1010 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {route to divider} 1010 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 980 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 950 0 0 {name=l61 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 1280 1010 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {local} 1330 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 980 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 950 0 0 {name=l63 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1600 1010 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {route from bias} 1650 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1240 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1210 0 0 {name=l65 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 0 1270 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {local} 50 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1240 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1210 0 0 {name=l67 sig_type=std_logic lab=TAIL_BASE}
C {lab_pin.sym} 320 1270 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {tail bases} 370 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1240 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1210 0 0 {name=l69 sig_type=std_logic lab=REF_EMITTER}
C {lab_pin.sym} 640 1270 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {local} 690 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1240 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1210 0 0 {name=l71 sig_type=std_logic lab=TAIL_P}
C {lab_pin.sym} 960 1270 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {local} 1010 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1240 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 1210 0 0 {name=l73 sig_type=std_logic lab=TAIL_N}
C {lab_pin.sym} 1280 1270 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {local} 1330 1180 0 0 0.2 0.2 {}
