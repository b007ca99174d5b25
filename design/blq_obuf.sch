v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -300 820 -300 {}
N -200 400 820 400 {}
N 120 -200 160 -200 {}
N 160 -200 160 -250 {}
N 160 -250 120 -250 {}
N 120 -230 120 -250 {}
N 120 -250 120 -300 {}
N 120 -170 120 -120 {}
N 120 -120 120 30 {}
N 120 60 180 60 {}
N 120 90 120 120 {}
N 120 120 120 150 {}
N 120 150 120 210 {}
N 120 210 120 240 {}
N 120 240 120 400 {}
N -200 -70 80 -70 {}
N 80 -200 80 -70 {}
N 80 -70 80 60 {}
N 440 -200 480 -200 {}
N 480 -200 480 -250 {}
N 480 -250 440 -250 {}
N 440 -230 440 -250 {}
N 440 -250 440 -300 {}
N 440 -170 440 -120 {}
N 300 -200 400 -200 {}
N 300 -200 300 180 {}
N 220 180 300 180 {}
N 300 180 340 180 {}
N 340 100 320 100 {}
N 320 100 320 50 {}
N 320 50 340 50 {}
N 340 70 340 50 {}
N 340 50 340 40 {}
N 340 130 340 180 {}
N 340 180 340 230 {}
N 340 260 320 260 {}
N 320 260 320 320 {}
N 320 320 340 320 {}
N 340 290 340 320 {}
N 340 320 340 400 {}
N 380 100 380 180 {}
N 380 180 380 260 {}
N 380 180 460 180 {}
N 220 240 220 180 {}
N 220 300 220 400 {}
N 120 -120 440 -120 {}
N 440 -120 560 -120 {}
N 560 -50 560 -120 {}
N 560 10 560 400 {}
N 560 -120 720 -120 {}
N 720 -200 720 -120 {}
N 720 -120 720 60 {}
N 760 -200 800 -200 {}
N 800 -200 800 -250 {}
N 800 -250 760 -250 {}
N 760 -230 760 -250 {}
N 760 -250 760 -300 {}
N 760 -170 760 -70 {}
N 760 -70 760 30 {}
N 760 60 800 60 {}
N 800 60 800 120 {}
N 800 120 760 120 {}
N 760 90 760 120 {}
N 760 120 760 400 {}
N 760 -70 960 -70 {}
C {ipin.sym} -200 -70 0 0 {name=p1 lab=IN}
C {ipin.sym} 460 180 0 1 {name=p2 lab=PD}
C {opin.sym} 960 -70 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 180 60 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 40 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 1 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 1 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPI l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNI l=0.13u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -200 0 0 {name=MPO l=0.2u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 0 {name=MNO l=0.13u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 -20 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 220 270 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
T {12 to 8 with MNI: CLK at 50%} -50 -250 0 0 0.2 0.2 {}
T {at OUT's 51%, flat over corners} -50 -230 0 0 0.2 0.2 {}
T {rising CLK edge, no foot:} -90 90 0 0 0.2 0.2 {}
T {the converter holds IN low} -90 110 0 0 0.2 0.2 {}
T {in power-down} -90 130 0 0 0.2 0.2 {}
T {GATED high in power-down} 470 -150 0 0 0.2 0.2 {}
T {static, small} 400 300 0 0 0.2 0.2 {}
T {local wire} 140 330 0 0 0.2 0.2 {}
T {local wire} 580 0 0 0 0.2 0.2 {}
T {0.2 um, rising edge} 790 -280 0 0 0.2 0.2 {}
T {less length-sensitive} 790 -260 0 0 0.2 0.2 {}
T {sized for 50% duty} 790 100 0 0 0.2 0.2 {}
