v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 40 0 0 {name=p1 lab=VCM}
C {ipin.sym} -400 80 0 0 {name=p2 lab=PD}
C {opin.sym} -400 100 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {opens in power-down} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RTOP w=0.5e-6 l=6.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 320 130 0 0 {name=l6 sig_type=std_logic lab=VCM}
T {about 100 uA, stiff under four converters} 350 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MREF l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 100 0 0 {name=l8 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 130 0 0 {name=l9 sig_type=std_logic lab=SOURCE}
C {lab_pin.sym} 660 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {large for matching} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 100 0 0 {name=RBOTTOM w=0.5e-6 l=6.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 70 0 0 {name=l11 sig_type=std_logic lab=SOURCE}
C {lab_pin.sym} 960 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tracks tail resistors} 990 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1260 100 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1300 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {grounds VCM when down} 1310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=CDEC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1600 130 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {holds shared bias} 1630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 360 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l19 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 0 390 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {local wire} 30 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 360 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l21 sig_type=std_logic lab=SOURCE}
C {lab_pin.sym} 320 390 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {local wire} 350 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRON l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=RTAP}
C {lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {opens in power-down; 20 um, so its drop moves VREF by about 1 mV} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 600 0 0 {name=RRTOP w=4e-6 l=144e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l27 sig_type=std_logic lab=RTAP}
C {lab_pin.sym} 320 630 0 0 {name=l28 sig_type=std_logic lab=VREF}
T {50 kohm, 576 um2: VREF within 0.9 mV (sigma), 12 uA} 350 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 600 0 0 {name=RRBOT w=4e-6 l=144e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l29 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 960 630 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {half the supply for the four buffers' duty servos} 990 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 630 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {holds VREF against the pairs' kicks} 1630 640 0 0 0.2 0.2 {}
