v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 100 0 0 {name=p1 lab=IREF}
C {ipin.sym} -240 -200 0 0 {name=p2 lab=PD}
C {opin.sym} 1420 -100 0 0 {name=p3 lab=VMID}
C {opin.sym} 1420 100 0 0 {name=p4 lab=VLOW}
C {opin.sym} 1420 -200 0 0 {name=p5 lab=VHIGH}
C {iopin.sym} 620 -380 0 0 {name=p6 lab=IB_RING}
C {iopin.sym} 820 -380 0 0 {name=p7 lab=IB_EF}
C {iopin.sym} 220 -380 0 0 {name=p8 lab=IB_DIV}
C {iopin.sym} 420 -380 0 0 {name=p9 lab=IB_CP}
C {iopin.sym} -240 -420 0 1 {name=p10 lab=VDD12}
C {iopin.sym} -240 -300 0 1 {name=p11 lab=VDD25}
C {iopin.sym} -240 420 0 1 {name=p12 lab=VSS}
N -240 -420 1420 -420 {}
N -240 420 1420 420 {}
N -240 -200 -200 -200 {}
C {lab_pin.sym} -200 -200 0 1 {name=l11 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MREF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, long for matching} -200 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 20 230 20 420 {}
N 20 170 20 100 {}
N -20 200 -40 200 {}
N -40 200 -40 100 {}
N -240 100 -120 100 {}
N -120 100 -80 100 {}
N -80 100 -40 100 {}
N -40 100 20 100 {}
N 20 100 180 100 {}
N 180 100 380 100 {}
N 380 100 580 100 {}
N 580 100 780 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 200 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD: gate line to ground} -230 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 200 0 0 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} -120 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -120 170 -120 100 {}
N -120 230 -120 420 {}
C {sg13g2_pr/cap_cpara.sym} -80 250 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N -80 100 -80 220 {}
C {lab_pin.sym} -80 280 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MDIV l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1, divider replica} 230 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 220 230 220 420 {}
N 180 100 180 200 {}
N 220 170 220 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MCP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1, pump reference} 430 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 420 230 420 420 {}
N 380 100 380 200 {}
N 420 170 420 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MRING l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1, ring bias} 630 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 620 230 620 420 {}
N 580 100 580 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MRINGC l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv cascode for the 2.5 V side} 630 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 620 -30 620 -380 {}
N 620 30 620 120 {}
N 620 120 620 170 {}
C {sg13g2_pr/cap_cpara.sym} 680 150 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
N 620 120 680 120 {}
N 680 120 680 120 {}
C {lab_pin.sym} 680 180 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MEF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1, follower bias} 830 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 820 230 820 420 {}
N 780 100 780 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MEFC l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv cascode for the 2.5 V side} 830 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 820 -30 820 -380 {}
N 820 30 820 120 {}
N 820 120 820 170 {}
C {sg13g2_pr/cap_cpara.sym} 880 150 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
N 820 120 880 120 {}
N 880 120 880 120 {}
C {lab_pin.sym} 880 180 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -340 0 0 {name=MTOP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the divider in PD} 1140 -380 0 0 0.2 0.2 {}
N 1120 -370 1120 -420 {}
C {lab_pin.sym} 1120 -340 0 1 {name=l26 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1080 -340 0 0 {name=l27 sig_type=std_logic lab=PD}
T {About 200 uA down the divider, so each tap settles C1 within the end-band check's 200 ns} 940 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -260 0 0 {name=RTOP w=1u l=7.0u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {1.9 kohm, VHIGH 0.80 V} 960 -270 0 0 0.2 0.2 {}
N 1120 -310 1120 -290 {}
N 1120 -230 1120 -200 {}
N 1120 -200 1420 -200 {lab=VHIGH}
C {sg13g2_pr/rppd.sym} 1120 -150 0 0 {name=RHIGH w=1u l=4.495u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {1.2 kohm, VMID 0.55 V} 960 -160 0 0 0.2 0.2 {}
N 1120 -200 1120 -180 {}
N 1120 -120 1120 -100 {}
N 1120 -100 1280 -100 {}
N 1280 -100 1420 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -40 0 0 {name=MMIDLOW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VMID low in PD, and the taps with it} 1370 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -40 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1280 -40 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -10 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1280 -70 1280 -100 {}
C {sg13g2_pr/rppd.sym} 1120 20 0 0 {name=RMID w=1u l=4.55u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {1.2 kohm, VLOW 0.30 V} 960 10 0 0 0.2 0.2 {}
N 1120 -100 1120 -10 {}
N 1120 50 1120 100 {}
N 1120 100 1420 100 {lab=VLOW}
C {sg13g2_pr/rppd.sym} 1120 160 0 0 {name=RBOT w=1u l=4.96u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {1.3 kohm plus the footer} 975 165 0 0 0.2 0.2 {}
N 1120 100 1120 130 {}
N 1120 190 1120 210 {}
N 1120 210 1120 230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=MFOOT l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer near 150 ohm} 1140 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1120 290 1120 420 {}
C {sg13g2_pr/cap_cpara.sym} 1180 240 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
N 1120 210 1180 210 {}
C {lab_pin.sym} 1180 270 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 330 0 0 {name=xinv VDD=VDD12 VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 880 330 0 0 {name=l32 sig_type=std_logic lab=PD}
N 960 330 1000 330 {}
N 1000 330 1000 290 {}
N 1000 290 1000 260 {}
N 1000 260 1080 260 {}
C {sg13g2_pr/cap_cpara.sym} 1040 320 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
N 1000 290 1040 290 {}
C {lab_pin.sym} 1040 350 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {Bias: every IB output sinks 10 uA of IREF; PD grounds the mirror and opens the VMID divider with its 0.30 and 0.80 V taps} -240 -480 0 0 0.3 0.3 {}
