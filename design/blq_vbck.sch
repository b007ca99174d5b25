v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 40 0 0 {name=p1 lab=VBCK}
C {iopin.sym} -400 80 0 0 {name=p2 lab=IB}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MREF l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {IB 0.45 V below VDD} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MMIR l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 230 0 0 {name=l7 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 340 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {IB copy, 1:1} 370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l9 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 620 200 0 0 {name=l10 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 660 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {sink mirror input} 690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l13 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 940 200 0 0 {name=l14 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 980 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {draws 10 uA off the replica} 1010 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MRD l=0.18u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 200 0 0 {name=l18 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 1300 230 0 0 {name=l19 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 1300 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {replica load, sets VBCK level} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MRS l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l21 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 1580 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l23 sig_type=std_logic lab=REPLICA_TAIL}
C {lab_pin.sym} 1620 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {replica sample device, gate high} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MRC l=0.13u w=7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=REPLICA_TAIL}
C {lab_pin.sym} -20 460 0 0 {name=l26 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 20 490 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {replica clocked tail} 50 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 460 0 0 {name=CDEC model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l29 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 320 490 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {0.9 pF, clock common-mode bypass} 370 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 460 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l31 sig_type=std_logic lab=VBCK}
C {lab_pin.sym} 640 490 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {route to level shifter} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 460 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 430 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} 960 490 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {route from bias} 1010 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 460 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l35 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1280 490 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {local} 1330 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 460 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 430 0 0 {name=l37 sig_type=std_logic lab=REPLICA_TAIL}
C {lab_pin.sym} 1600 490 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {local} 1650 400 0 0 0.2 0.2 {}
