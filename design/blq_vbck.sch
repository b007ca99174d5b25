v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1120 0 0 0 {name=p1 lab=VBCK}
C {iopin.sym} -160 -150 0 1 {name=p2 lab=IB}
C {ipin.sym} 360 -220 0 0 {name=p3 lab=PD}
C {iopin.sym} -160 -300 0 1 {name=p4 lab=VDD}
N -160 -300 -120 -300 {}
C {iopin.sym} -160 300 0 1 {name=p5 lab=VSS}
N -160 300 -120 300 {}
N -120 -300 1080 -300 {}
N -120 300 1080 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MREF l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB diode} 40 -180 0 0 0.2 0.2 {}
N 20 -250 20 -300 {}
C {lab_pin.sym} 20 -220 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 20 -190 20 -150 {}
N -20 -220 -40 -220 {}
N -40 -220 -40 -150 {}
N -160 -150 -80 -150 {}
N -80 -150 -40 -150 {}
N -40 -150 20 -150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MMIR l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB copy, 1:1} 200 -180 0 0 0.2 0.2 {}
N 180 -250 180 -300 {}
C {lab_pin.sym} 180 -220 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 140 -220 120 -220 {}
N 120 -220 120 -150 {}
N 120 -150 20 -150 {}
N 180 -190 180 30 {}
N 180 30 180 120 {}
N 180 120 180 150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink mirror input} 30 240 0 0 0.2 0.2 {}
N 180 210 180 300 {}
C {lab_pin.sym} 180 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 140 180 120 180 {}
N 120 180 120 120 {}
N 120 120 180 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes IB off the replica} 360 220 0 0 0.2 0.2 {}
N 340 210 340 300 {}
C {lab_pin.sym} 340 180 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 180 120 280 120 {}
N 280 120 280 180 {}
N 280 180 300 180 {}
N 340 150 340 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MPS l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the replica in PD, 15 mV drop} 540 -180 0 0 0.2 0.2 {}
N 520 -250 520 -300 {}
C {lab_pin.sym} 520 -220 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 360 -220 480 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MRD l=0.18u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica load, sets VBCK level} 540 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -120 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 520 -190 520 -150 {}
N 520 -90 520 -40 {}
N 520 -40 520 0 {}
N 480 -120 460 -120 {}
N 460 -120 460 -40 {}
N 460 -40 520 -40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MRS l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sample device, gate high} 700 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 680 70 680 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 0 {name=MRC l=0.13u w=7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail at VBCK} 700 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 680 130 680 170 {}
N 680 230 680 300 {}
N 640 200 600 200 {}
N 600 200 600 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VBCK to ground in PD} 880 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 100 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 860 70 860 0 {}
N 860 130 860 300 {}
C {sg13g2_pr/cap_cmim.sym} 980 100 0 0 {name=CDEC model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.9 pF, clock bias bypass} 990 140 0 0 0.2 0.2 {}
N 980 70 980 0 {}
N 980 130 980 300 {}
N 340 0 520 0 {}
N 520 0 600 0 {}
N 600 0 680 0 {}
N 680 0 860 0 {}
N 860 0 980 0 {}
N 980 0 1060 0 {}
N 1060 0 1120 0 {}
C {sg13g2_pr/cap_cpara.sym} 1060 100 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {route to level shifter} 1070 160 0 0 0.2 0.2 {}
N 1060 70 1060 0 {}
N 1060 130 1060 300 {}
C {sg13g2_pr/cap_cpara.sym} -80 -60 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {IB route} -200 -20 0 0 0.2 0.2 {}
N -80 -90 -80 -150 {}
C {lab_pin.sym} -80 -30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 60 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N 240 30 240 30 {}
N 240 30 180 30 {}
C {lab_pin.sym} 240 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 180 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
N 680 150 760 150 {}
C {lab_pin.sym} 760 210 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {VBCK: replica of one DSCL latch fed by IREF, off in power-down} -160 -380 0 0 0.3 0.3 {}
