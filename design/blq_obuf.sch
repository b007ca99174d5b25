v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 80 0 0 {name=p2 lab=PD}
C {opin.sym} -400 120 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {static, small} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 0 {name=l5 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 300 100 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 340 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {static, small} 350 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MPI l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 100 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 660 130 0 0 {name=l11 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 660 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {rise matches stack} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 100 0 0 {name=l14 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 980 130 0 0 {name=l15 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 980 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {holds high when down} 990 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=MNI l=0.13u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l17 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 1260 100 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1300 130 0 0 {name=l19 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 1300 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {upper, clock input} 1310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNH l=0.13u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l21 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 1580 100 0 0 {name=l22 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 1620 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {lower, static enable} 1630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPO l=0.13u w=24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l26 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 20 390 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 360 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {drives 130 fF} 30 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=MNO l=0.13u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 360 0 0 {name=l30 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 340 390 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 360 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {balanced edges} 350 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 360 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 330 0 0 {name=l33 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 640 390 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {local wire} 670 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 360 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 330 0 0 {name=l35 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 960 390 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {local wire} 990 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 360 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 330 0 0 {name=l37 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 1280 390 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {local wire} 1310 400 0 0 0.2 0.2 {}
