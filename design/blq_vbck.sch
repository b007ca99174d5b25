v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock biases: VBCK for the divider's tails and VBP for its loads, each a diode replica fed from IB} -160 -400 0 0 0.3 0.3 {}
C {opin.sym} 520 0 0 0 {name=p1 lab=VBCK}
C {opin.sym} 1240 0 0 0 {name=p6 lab=VBP}
C {iopin.sym} -160 -150 0 1 {name=p2 lab=IB}
C {ipin.sym} 700 -260 0 0 {name=p3 lab=PD}
C {iopin.sym} -160 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -160 300 0 1 {name=p5 lab=VSS}
N -160 -300 1200 -300 {}
N -160 300 1200 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MREF l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB diode} 40 -180 0 0 0.2 0.2 {}
N 20 -250 20 -300 {}
C {lab_pin.sym} 20 -220 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -190 20 -150 {}
N -20 -220 -40 -220 {}
N -40 -220 -40 -150 {}
N -160 -150 -40 -150 {}
N -40 -150 480 -150 {}
C {sg13g2_pr/cap_cpara.sym} -80 -60 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {IB route} -200 -20 0 0 0.2 0.2 {}
N -80 -90 -80 -150 {}
C {lab_pin.sym} -80 -30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MMIRN l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB copy, 1:1} 200 -180 0 0 0.2 0.2 {}
N 180 -250 180 -300 {}
C {lab_pin.sym} 180 -220 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 140 -220 120 -220 {}
N 120 -220 120 -150 {}
N 180 -190 180 0 {}
N 180 0 180 150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=MRN l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail replica: Vgs of the 39.6 um} 200 220 0 0 0.2 0.2 {}
T {tail at 140 uA, near threshold} 200 240 0 0 0.2 0.2 {}
N 140 180 120 180 {}
N 120 180 120 100 {}
N 120 100 180 100 {}
N 180 210 180 300 {}
C {lab_pin.sym} 180 180 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 180 0 520 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VBCK to ground in PD} 260 260 0 0 0.2 0.2 {}
N 340 150 340 0 {}
N 340 210 340 300 {}
C {lab_pin.sym} 340 180 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 180 0 0 {name=l6 sig_type=std_logic lab=PD}
C {sg13g2_pr/cap_cmim.sym} 440 100 0 0 {name=CDEC model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.9 pF, bypass} 460 140 0 0 0.2 0.2 {}
N 440 70 440 0 {}
N 440 130 440 300 {}
C {sg13g2_pr/cap_cpara.sym} 500 100 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
N 500 70 500 0 {}
N 500 130 500 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -220 0 0 {name=MMIR l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB copy, 1:1} 540 -270 0 0 0.2 0.2 {}
N 660 -250 660 -300 {}
C {lab_pin.sym} 660 -220 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 620 -220 600 -220 {}
N 600 -220 600 -150 {}
N 480 -150 600 -150 {}
N 660 -190 660 150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 180 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink mirror input} 560 240 0 0 0.2 0.2 {}
N 620 180 600 180 {}
N 600 180 600 100 {}
N 600 100 660 100 {}
N 660 210 660 300 {}
C {lab_pin.sym} 660 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 130 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N 660 100 720 100 {}
C {lab_pin.sym} 720 160 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes IB off the load replica} 840 220 0 0 0.2 0.2 {}
N 780 180 760 180 {}
N 760 180 760 100 {}
N 720 100 760 100 {}
N 820 150 820 0 {}
N 820 210 820 300 {}
C {lab_pin.sym} 820 180 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the replica in PD} 960 -240 0 0 0.2 0.2 {}
N 820 -250 820 -300 {}
C {lab_pin.sym} 820 -220 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 700 -260 740 -260 {}
N 740 -260 740 -220 {}
N 740 -220 780 -220 {}
N 820 -190 820 -150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MRP l=0.18u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load replica: its Vsg at IB} 960 -140 0 0 0.2 0.2 {}
T {sets the loads' gate level} 960 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 780 -120 760 -120 {}
N 760 -120 760 -40 {}
N 760 -40 820 -40 {}
N 820 -90 820 -40 {}
N 820 -40 820 0 {}
N 820 0 1240 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 180 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VBP to ground in PD} 900 260 0 0 0.2 0.2 {}
N 980 150 980 0 {}
N 980 210 980 300 {}
C {lab_pin.sym} 980 180 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 180 0 0 {name=l14 sig_type=std_logic lab=PD}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=CDECP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.9 pF, bypass} 1120 140 0 0 0.2 0.2 {}
N 1100 70 1100 0 {}
N 1100 130 1100 300 {}
C {sg13g2_pr/cap_cpara.sym} 1180 100 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {routes to the level shifter} 1060 -40 0 0 0.2 0.2 {}
N 1180 70 1180 0 {}
N 1180 130 1180 300 {}
