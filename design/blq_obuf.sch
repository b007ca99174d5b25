v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer with a duty servo: two inverters, the second stage's mean against VREF, trimming the first stage} -300 -560 0 0 0.3 0.3 {}
N -300 -440 1700 -440 {}
N -300 560 1700 560 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 380 0 0 {name=p2 lab=PD}
C {ipin.sym} -300 440 0 0 {name=p6 lab=VREF}
C {opin.sym} 900 -100 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -440 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 560 0 1 {name=p5 lab=VSS}
N -300 -100 -240 -100 {}
C {lab_pin.sym} -240 -100 0 1 {name=l1 sig_type=std_logic lab=IN}
N -300 440 -240 440 {}
C {lab_pin.sym} -240 440 0 1 {name=l2 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -340 0 0 {name=MPTV l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -340 150 -340 {}
C {lab_pin.sym} 150 -340 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 120 -370 120 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPTI l=0.13u w=8u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -250 150 -250 {}
C {lab_pin.sym} 150 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 120 -310 120 -280 {}
C {lab_wire.sym} 120 -295 0 0 {name=l5 lab=TP}
C {lab_pin.sym} 80 -250 0 0 {name=l6 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MNTI l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 50 150 50 {}
C {lab_pin.sym} 150 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 50 0 0 {name=l8 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=MNTV l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 140 150 140 {}
C {lab_pin.sym} 150 140 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 120 80 120 110 {}
C {lab_wire.sym} 120 95 0 0 {name=l10 lab=TN}
N 120 170 120 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -330 0 0 {name=MPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -330 250 -330 {}
C {lab_pin.sym} 250 -330 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 220 -360 220 -440 {}
N 220 -300 120 -300 {}
C {lab_pin.sym} 180 -330 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 125 0 0 {name=MNK l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 125 250 125 {}
C {lab_pin.sym} 250 125 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 220 95 220 95 {}
N 220 95 120 95 {}
N 220 155 220 560 {}
C {lab_pin.sym} 180 125 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {keepers: 12 to 33 uA at a full drop} 230 -395 0 0 0.2 0.2 {}
N 120 -220 120 20 {}
T {trim: VT high weakens the pull-up} -40 -420 0 0 0.2 0.2 {}
T {and strengthens the pull-down} -40 -400 0 0 0.2 0.2 {}
T {8 over 6 um: about 10 points of duty} 130 185 0 0 0.2 0.2 {}
T {per volt of VT at tt} 130 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MPI l=0.13u w=8u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -250 350 -250 {}
C {lab_pin.sym} 350 -250 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 320 -280 320 -440 {}
C {lab_pin.sym} 280 -250 0 0 {name=l16 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MNI l=0.13u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 50 350 50 {}
C {lab_pin.sym} 350 50 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 50 0 0 {name=l18 sig_type=std_logic lab=IN}
N 320 80 320 560 {}
N 320 -220 320 20 {}
N 120 -100 320 -100 {}
C {lab_wire.sym} 220 -100 0 0 {name=l19 lab=X}
T {8 over 5 um with the trim} 330 100 0 0 0.2 0.2 {}
T {at mid VT: CLK near 50%} 330 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -250 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -250 530 -250 {}
C {lab_pin.sym} 530 -250 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 500 -280 500 -440 {}
N 500 -220 500 -100 {}
N 320 -100 500 -100 {}
T {X high in power-down} 510 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 260 530 260 {}
C {lab_pin.sym} 530 260 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 380 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 380 530 380 {}
C {lab_pin.sym} 530 380 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 500 290 500 350 {}
C {lab_wire.sym} 500 320 0 0 {name=l23 lab=PDB}
N 500 410 500 560 {}
N 500 230 500 200 {}
C {lab_pin.sym} 500 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 460 260 440 260 {}
N 440 260 440 380 {}
N 460 380 440 380 {}
N -300 380 440 380 {}
N 500 320 420 320 {}
N 420 320 420 -250 {}
N 420 -250 460 -250 {}
T {PD inverter, static, small} 520 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MPO l=0.2u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -250 750 -250 {}
C {lab_pin.sym} 750 -250 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 720 -280 720 -440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MNO l=0.13u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 50 750 50 {}
C {lab_pin.sym} 750 50 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 720 80 720 560 {}
N 720 -220 720 20 {}
N 680 -250 660 -250 {}
N 660 -250 660 50 {}
N 660 50 680 50 {}
N 500 -100 660 -100 {}
C {sg13g2_pr/cap_cpara.sym} 580 -30 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
N 580 -60 580 -100 {}
N 580 0 580 560 {}
T {0.2 um, rising edge} 740 -320 0 0 0.2 0.2 {}
T {less length-sensitive} 740 -300 0 0 0.2 0.2 {}
N 720 -100 900 -100 {}
C {sg13g2_pr/rhigh.sym} 820 -10 0 0 {name=RF1 w=0.5e-6 l=3.38e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 820 -100 820 -40 {}
C {sg13g2_pr/cap_cmim.sym} 820 110 0 0 {name=CF1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
N 820 20 820 80 {}
C {lab_wire.sym} 820 50 0 0 {name=l27 lab=F1}
N 820 140 820 560 {}
C {sg13g2_pr/rhigh.sym} 940 80 0 0 {name=RF2 w=0.5e-6 l=3.38e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 820 50 940 50 {}
C {sg13g2_pr/cap_cmim.sym} 940 200 0 0 {name=CF2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
N 940 110 940 170 {}
C {lab_wire.sym} 940 140 0 0 {name=l28 lab=F2}
N 940 230 940 560 {}
T {OUT's mean: two sections of} 850 270 0 0 0.2 0.2 {}
T {10 kohm and 25 fF with the pair's gate} 850 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 1 {name=MPLO l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -60 1070 -60 {}
C {lab_pin.sym} 1070 -60 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MPLD l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -60 1350 -60 {}
C {lab_pin.sym} 1350 -60 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 1100 -90 1100 -440 {}
N 1320 -90 1320 -440 {}
N 1140 -60 1280 -60 {}
N 1200 -60 1200 -10 {}
N 1200 -10 1320 -10 {}
C {lab_wire.sym} 1260 -10 0 0 {name=l31 lab=OA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 140 0 0 {name=MNPF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 140 1130 140 {}
C {lab_pin.sym} 1130 140 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 140 0 1 {name=MNPR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 140 1290 140 {}
C {lab_pin.sym} 1290 140 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 1100 -30 1100 110 {}
N 1320 -30 1320 110 {}
N 940 140 1060 140 {}
C {lab_pin.sym} 1360 140 0 1 {name=l34 sig_type=std_logic lab=VREF}
N 1100 170 1100 200 {}
N 1320 170 1320 200 {}
N 1100 200 1320 200 {}
C {lab_wire.sym} 1210 200 0 0 {name=l35 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 290 0 1 {name=MNTL l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1210 290 1180 290 {}
C {lab_pin.sym} 1180 290 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 1210 200 1210 260 {}
N 1210 320 1210 560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 290 0 0 {name=MNBD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 290 1550 290 {}
C {lab_pin.sym} 1550 290 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1250 290 1480 290 {}
N 1420 290 1420 240 {}
N 1420 240 1520 240 {}
C {lab_wire.sym} 1470 240 0 0 {name=l38 lab=NB}
N 1520 320 1520 560 {}
C {sg13g2_pr/rhigh.sym} 1520 170 0 0 {name=RB w=1e-6 l=35.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1520 200 1520 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MPBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 60 1550 60 {}
C {lab_pin.sym} 1550 60 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 1520 90 1520 140 {}
C {lab_wire.sym} 1520 115 0 0 {name=l40 lab=BT}
N 1520 30 1520 -440 {}
C {lab_pin.sym} 1480 60 0 0 {name=l41 sig_type=std_logic lab=PD}
T {off in power-down} 1580 50 0 0 0.2 0.2 {}
T {50 kohm: about 11 uA} 1580 160 0 0 0.2 0.2 {}
T {a quarter of the tail: 30 uA} 1580 320 0 0 0.2 0.2 {}
T {in the tail at tt, 19 at ss_hot} 1580 340 0 0 0.2 0.2 {}
T {4/1 um pair: 2 mV, 0.16 points} 1160 380 0 0 0.2 0.2 {}
T {8/2 um mirror} 1160 -140 0 0 0.2 0.2 {}
N 1100 60 1020 60 {}
N 1020 60 1020 460 {}
N 1020 460 -60 460 {}
C {lab_wire.sym} 480 460 0 0 {name=l42 lab=VT}
N -60 460 -60 -340 {}
N -60 -340 80 -340 {}
N -60 140 80 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 490 0 1 {name=MNVZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 490 590 490 {}
C {lab_pin.sym} 590 490 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 620 520 620 560 {}
C {lab_pin.sym} 660 490 0 1 {name=l44 sig_type=std_logic lab=PD}
T {VT, the integrator's output: the trim gates are its capacitance} -40 480 0 0 0.2 0.2 {}
T {VT low in power-down} 680 470 0 0 0.2 0.2 {}
