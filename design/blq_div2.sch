v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=CKP}
C {ipin.sym} -300 -460 0 0 {name=p2 lab=CKN}
C {ipin.sym} -300 -580 0 0 {name=p9 lab=CKPL}
C {ipin.sym} -300 -540 0 0 {name=p10 lab=CKNL}
C {opin.sym} -300 -420 0 0 {name=p3 lab=IP}
C {opin.sym} -300 -380 0 0 {name=p4 lab=IN}
C {opin.sym} -300 -340 0 0 {name=p5 lab=QP}
C {opin.sym} -300 -300 0 0 {name=p6 lab=QN}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=VSS}
T {master latch, gives I} 60 -580 0 0 0.2 0.2 {}
N 40 -500 820 -500 {lab=VDD}
N 40 0 820 0 {lab=VSS}
C {lab_pin.sym} 40 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MD1 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -420 0 1 {name=MD2 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -450 120 -500 {}
N 320 -450 320 -500 {}
N 120 -420 140 -420 {}
N 140 -420 140 -500 {}
N 320 -420 300 -420 {}
N 300 -420 300 -500 {}
C {lab_pin.sym} 80 -420 0 0 {name=l3 sig_type=std_logic lab=CKPL}
C {lab_pin.sym} 360 -420 0 1 {name=l4 sig_type=std_logic lab=CKPL}
T {dynamic loads, long} 400 -470 0 0 0.2 0.2 {}
T {for low hold leakage} 400 -450 0 0 0.2 0.2 {}
N 120 -390 120 -300 {lab=IN}
N 120 -300 120 -230 {lab=IN}
N 320 -390 320 -330 {lab=IP}
N 320 -330 320 -230 {lab=IP}
N 120 -300 520 -300 {lab=IN}
N 520 -300 780 -300 {lab=IN}
N 320 -330 460 -330 {lab=IP}
N 460 -330 720 -330 {lab=IP}
C {lab_pin.sym} 780 -300 0 1 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 720 -330 0 1 {name=l6 sig_type=std_logic lab=IP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MS1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -200 0 1 {name=MS2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l7 sig_type=std_logic lab=QN}
C {lab_pin.sym} 360 -200 0 1 {name=l8 sig_type=std_logic lab=QP}
C {lab_pin.sym} 120 -200 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 120 -170 120 -140 {lab=SAMPLE_M}
N 320 -170 320 -140 {lab=SAMPLE_M}
N 120 -140 220 -140 {lab=SAMPLE_M}
N 220 -140 320 -140 {lab=SAMPLE_M}
N 220 -140 220 -110 {lab=SAMPLE_M}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MC1 l=0.13u w=39.6u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -50 220 0 {}
C {lab_pin.sym} 220 -80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -80 0 0 {name=l12 sig_type=std_logic lab=CKN}
T {sample pair, twice the} -20 -260 0 0 0.2 0.2 {}
T {hold pair so it overrides} -20 -240 0 0 0.2 0.2 {}
T {sample tail, sets the swing at 4 GHz, ss_hot} 250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MH1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 1 {name=MH2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -300 520 -230 {lab=IN}
N 720 -330 720 -230 {lab=IP}
N 480 -200 460 -200 {lab=IP}
N 460 -200 460 -330 {lab=IP}
N 760 -200 780 -200 {lab=IN}
N 780 -200 780 -300 {lab=IN}
C {lab_pin.sym} 520 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 520 -170 520 -140 {lab=HOLD_M}
N 720 -170 720 -140 {lab=HOLD_M}
N 520 -140 620 -140 {lab=HOLD_M}
N 620 -140 720 -140 {lab=HOLD_M}
N 620 -140 620 -110 {lab=HOLD_M}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MC2 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -50 620 0 {}
C {lab_pin.sym} 620 -80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -80 0 0 {name=l16 sig_type=std_logic lab=CKN}
T {hold pair, regenerates} 560 -270 0 0 0.2 0.2 {}
T {hold tail, fastest at this size} 650 -40 0 0 0.2 0.2 {}
T {slave latch, gives Q} 1160 -580 0 0 0.2 0.2 {}
N 1140 -500 1920 -500 {lab=VDD}
N 1140 0 1920 0 {lab=VSS}
C {lab_pin.sym} 1140 -500 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -420 0 0 {name=MD3 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -420 0 1 {name=MD4 l=0.18u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -450 1220 -500 {}
N 1420 -450 1420 -500 {}
N 1220 -420 1240 -420 {}
N 1240 -420 1240 -500 {}
N 1420 -420 1400 -420 {}
N 1400 -420 1400 -500 {}
C {lab_pin.sym} 1180 -420 0 0 {name=l19 sig_type=std_logic lab=CKNL}
C {lab_pin.sym} 1460 -420 0 1 {name=l20 sig_type=std_logic lab=CKNL}
T {dynamic loads, long} 1500 -470 0 0 0.2 0.2 {}
T {for low hold leakage} 1500 -450 0 0 0.2 0.2 {}
N 1220 -390 1220 -300 {lab=QN}
N 1220 -300 1220 -230 {lab=QN}
N 1420 -390 1420 -330 {lab=QP}
N 1420 -330 1420 -230 {lab=QP}
N 1220 -300 1620 -300 {lab=QN}
N 1620 -300 1880 -300 {lab=QN}
N 1420 -330 1560 -330 {lab=QP}
N 1560 -330 1820 -330 {lab=QP}
C {lab_pin.sym} 1880 -300 0 1 {name=l21 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1820 -330 0 1 {name=l22 sig_type=std_logic lab=QP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MS3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -200 0 1 {name=MS4 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l23 sig_type=std_logic lab=IP}
C {lab_pin.sym} 1460 -200 0 1 {name=l24 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1220 -170 1220 -140 {lab=SAMPLE_S}
N 1420 -170 1420 -140 {lab=SAMPLE_S}
N 1220 -140 1320 -140 {lab=SAMPLE_S}
N 1320 -140 1420 -140 {lab=SAMPLE_S}
N 1320 -140 1320 -110 {lab=SAMPLE_S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -80 0 0 {name=MC3 l=0.13u w=39.6u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -50 1320 0 {}
C {lab_pin.sym} 1320 -80 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -80 0 0 {name=l28 sig_type=std_logic lab=CKP}
T {sample pair, twice the} 1080 -260 0 0 0.2 0.2 {}
T {hold pair so it overrides} 1080 -240 0 0 0.2 0.2 {}
T {sample tail, sets the swing at 4 GHz, ss_hot} 1350 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MH3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -200 0 1 {name=MH4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -300 1620 -230 {lab=QN}
N 1820 -330 1820 -230 {lab=QP}
N 1580 -200 1560 -200 {lab=QP}
N 1560 -200 1560 -330 {lab=QP}
N 1860 -200 1880 -200 {lab=QN}
N 1880 -200 1880 -300 {lab=QN}
C {lab_pin.sym} 1620 -200 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -200 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1620 -170 1620 -140 {lab=HOLD_S}
N 1820 -170 1820 -140 {lab=HOLD_S}
N 1620 -140 1720 -140 {lab=HOLD_S}
N 1720 -140 1820 -140 {lab=HOLD_S}
N 1720 -140 1720 -110 {lab=HOLD_S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -80 0 0 {name=MC4 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -50 1720 0 {}
C {lab_pin.sym} 1720 -80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -80 0 0 {name=l32 sig_type=std_logic lab=CKP}
T {hold pair, regenerates} 1660 -270 0 0 0.2 0.2 {}
T {hold tail, fastest at this size} 1750 -40 0 0 0.2 0.2 {}
