v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 640 -300 0 0 {name=p1 lab=VCTRL}
C {opin.sym} 2700 -100 0 0 {name=p2 lab=VPG}
C {ipin.sym} -200 200 0 0 {name=p3 lab=VBT}
C {iopin.sym} -200 -680 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 640 0 1 {name=p5 lab=VSS}
N -200 -680 2700 -680 {}
N -200 640 2700 640 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RBF w=0.5u l=11.58u b=3 model=rppd body=VSS spiceprefix=X m=4}
T {13 ns bias filter, low base-current drop} -170 250 0 0 0.2 0.2 {}
N -200 200 0 200 {}
N 0 200 0 230 {}
N 0 290 0 360 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CBF model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
T {bias filter} -170 470 0 0 0.2 0.2 {}
N 0 360 0 410 {}
N 0 470 0 640 {}
C {sg13g2_pr/cap_cpara.sym} 60 440 0 0 {name=CWVBF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 60 470 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 60 360 60 410 {}
C {sg13g2_pr/npn13G2.sym} 160 420 0 0 {name=QPD model=npn13G2 spiceprefix=X Nx=1}
T {20 uA PMOS bias} 90 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 420 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 140 360 140 420 {}
N 180 450 180 470 {}
N 180 470 180 490 {}
C {sg13g2_pr/rppd.sym} 180 520 0 0 {name=REPD w=0.5u l=34.89u b=0 model=rppd body=VSS spiceprefix=X m=1}
N 180 550 180 640 {}
C {sg13g2_pr/cap_cpara.sym} 240 520 0 0 {name=CWEPD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 550 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 180 470 240 470 {}
N 240 470 240 490 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -540 0 0 {name=MPD l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 uA PMOS bias} 20 -470 0 0 0.2 0.2 {}
N 180 -570 180 -615 {}
C {sg13g2_pr/rppd.sym} 180 -645 0 0 {name=RSPD w=1u l=58.2u b=0 model=rppd body=VSS spiceprefix=X m=1}
N 180 -675 180 -680 {}
T {0.3 V, quiet mirror} -40 -665 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -540 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 180 -510 180 -460 {}
N 140 -540 120 -540 {}
N 120 -540 120 -460 {}
N 120 -460 180 -460 {}
N 180 -460 180 -360 {}
N 180 -360 180 -200 {}
N 180 -200 180 390 {}
C {sg13g2_pr/rppd.sym} 260 -300 0 0 {name=RPF w=0.5u l=18.88u b=3 model=rppd body=VSS spiceprefix=X m=1}
T {40 ns gate filter} 200 -240 0 0 0.2 0.2 {}
N 180 -360 260 -360 {}
N 260 -360 260 -330 {}
N 260 -270 260 -250 {}
N 260 -250 320 -250 {}
N 320 -250 320 -400 {}
N 320 -400 320 -600 {}
C {sg13g2_pr/cap_cmim.sym} 380 -300 0 0 {name=CPF model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {40 ns gate filter} 400 -260 0 0 0.2 0.2 {}
N 320 -400 380 -400 {}
N 380 -400 380 -330 {}
C {lab_pin.sym} 380 -270 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 240 -170 0 0 {name=CWVBP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 -140 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 180 -200 240 -200 {}
C {sg13g2_pr/cap_cpara.sym} 440 -540 0 0 {name=CWVBPF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 -510 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 440 -600 440 -570 {}
N 320 -600 440 -600 {}
N 440 -600 460 -600 {}
N 460 -600 720 -600 {}
N 720 -600 1080 -600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -540 0 0 {name=MV l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {60 uA} 540 -470 0 0 0.2 0.2 {}
N 520 -570 520 -615 {}
C {sg13g2_pr/rppd.sym} 520 -645 0 0 {name=RSV w=1u l=58.2u b=0 model=rppd body=VSS spiceprefix=X m=3}
N 520 -675 520 -680 {}
T {RSPD / 3} 610 -665 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -540 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 480 -540 460 -540 {}
N 460 -540 460 -600 {}
N 520 -510 520 -100 {}
N 520 -100 520 460 {}
N 520 460 520 490 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RV w=2u l=69.69u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {VREF about 0.58 V} 330 580 0 0 0.2 0.2 {}
N 520 550 520 640 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=CVF model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
T {VREF filter} 620 580 0 0 0.2 0.2 {}
N 520 460 600 460 {}
N 600 460 600 490 {}
N 600 550 600 640 {}
C {sg13g2_pr/cap_cpara.sym} 580 -70 0 0 {name=CWVREF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 520 -100 580 -100 {}
N 580 -100 580 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -540 0 0 {name=MS1 l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {60 uA tail} 620 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -540 0 1 {name=MS2 l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {60 uA tail} 1080 -500 0 0 0.2 0.2 {}
N 780 -570 780 -615 {}
C {sg13g2_pr/rppd.sym} 780 -645 0 0 {name=RS1 w=1u l=58.2u b=0 model=rppd body=VSS spiceprefix=X m=3}
N 780 -675 780 -680 {}
T {RSPD / 3} 870 -665 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -540 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 740 -540 720 -540 {}
N 720 -540 720 -600 {}
N 1020 -570 1020 -615 {}
C {sg13g2_pr/rppd.sym} 1020 -645 0 0 {name=RS2 w=1u l=58.2u b=0 model=rppd body=VSS spiceprefix=X m=3}
N 1020 -675 1020 -680 {}
T {RSPD / 3} 1110 -665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -540 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 1060 -540 1080 -540 {}
N 1080 -540 1080 -600 {}
N 780 -510 780 -480 {}
N 780 -480 780 -440 {}
N 780 -440 780 -360 {}
N 780 -360 780 -330 {}
N 1020 -510 1020 -480 {}
N 1020 -480 1020 -380 {}
N 1020 -380 1020 -360 {}
N 1020 -360 1020 -330 {}
C {sg13g2_pr/rppd.sym} 900 -410 0 0 {name=RD w=1u l=32.4u b=0 model=rppd body=VSS spiceprefix=X m=2}
T {4.2 kohm at 60 uA, Kvco and drift} 840 -470 0 0 0.2 0.2 {}
N 780 -440 900 -440 {}
N 900 -380 1020 -380 {}
C {sg13g2_pr/cap_cpara.sym} 700 -450 0 0 {name=CWS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -420 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 780 -480 700 -480 {}
N 700 -480 700 -480 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -450 0 0 {name=CWS2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -420 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 1020 -480 1100 -480 {}
N 1100 -480 1100 -480 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -300 0 0 {name=M1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm well above 1/RD} 600 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -300 0 1 {name=M2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm well above 1/RD} 1060 -250 0 0 0.2 0.2 {}
N 780 -300 800 -300 {}
N 800 -300 800 -360 {}
N 800 -360 780 -360 {}
N 1020 -300 1000 -300 {}
N 1000 -300 1000 -360 {}
N 1000 -360 1020 -360 {}
N 640 -300 740 -300 {}
N 780 -270 780 640 {}
N 580 -100 1120 -100 {}
N 1120 -100 1120 -300 {}
N 1120 -300 1060 -300 {}
N 1020 -270 1020 -220 {}
N 1020 -220 1020 100 {}
N 1020 100 1020 130 {}
C {sg13g2_pr/cap_cpara.sym} 1080 -190 0 0 {name=CWD2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 -160 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 1020 -220 1080 -220 {}
N 1080 -220 1080 -220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 0 {name=MND l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {L=2 for output resistance} 880 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1020 190 1020 640 {}
N 980 160 960 160 {}
N 960 160 960 100 {}
N 960 100 1020 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 160 0 0 {name=MNO l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x4 of MND, L=2 for output resistance} 1160 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 160 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1180 190 1180 640 {}
N 1020 100 1120 100 {}
N 1120 100 1120 160 {}
N 1120 160 1140 160 {}
N 1180 130 1180 60 {}
N 1180 60 1240 60 {}
N 1240 60 1240 -400 {}
N 1240 -400 1280 -400 {}
C {sg13g2_pr/rppd.sym} 1280 -480 0 0 {name=RR w=8u l=61.59u b=0 model=rppd body=VSS spiceprefix=X m=2}
T {ring load, two of x2} 1140 -560 0 0 0.2 0.2 {}
N 1280 -510 1280 -680 {}
N 1280 -450 1280 -400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -480 0 0 {name=MR l=0.5u w=25u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ring PMOS} 1420 -440 0 0 0.2 0.2 {}
N 1400 -510 1400 -680 {}
C {lab_pin.sym} 1400 -480 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 1400 -450 1400 -400 {}
N 1360 -480 1340 -480 {}
N 1340 -480 1340 -560 {}
N 1280 -400 1340 -400 {}
N 1340 -400 1400 -400 {}
N 1400 -400 1480 -400 {}
N 1480 -400 1480 -580 {}
N 1480 -580 2420 -580 {}
N 2420 -580 2420 0 {}
N 2420 0 2360 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -220 0 0 {name=MXC l=0.5u w=96u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, QX near 1 V VCE} 1140 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -220 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 -220 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1340 -400 1340 -320 {}
N 1340 -320 1340 -250 {}
N 1340 -190 1340 390 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -290 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -260 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 1340 -320 1400 -320 {}
N 1400 -320 1400 -320 {}
C {sg13g2_pr/npn13G2.sym} 1320 420 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=8}
T {fixed share, 660 uA, x8 for lower noise} 1200 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 420 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1300 360 1300 420 {}
N 1340 450 1340 470 {}
N 1340 470 1340 490 {}
C {sg13g2_pr/rppd.sym} 1340 520 0 0 {name=REX w=2u l=8u b=0 model=rppd body=VSS spiceprefix=X m=2}
N 1340 550 1340 640 {}
C {sg13g2_pr/cap_cpara.sym} 1400 520 0 0 {name=CWEX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 550 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1340 470 1400 470 {}
N 1400 470 1400 490 {}
C {sg13g2_pr/rppd.sym} 1620 -480 0 0 {name=RRF w=2u l=76.25u b=0 model=rppd body=VSS spiceprefix=X m=8}
T {target drop 0.48 V} 1640 -540 0 0 0.2 0.2 {}
N 1620 -510 1620 -680 {}
N 1620 -450 1620 -400 {}
N 1620 -400 1620 -320 {}
N 1620 -320 1620 -250 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -220 0 0 {name=MRFC l=0.5u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, QRF near 1 V VCE} 1640 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -220 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -220 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1620 -190 1620 390 {}
C {sg13g2_pr/cap_cpara.sym} 1560 -290 0 0 {name=CWXR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 -260 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1620 -320 1560 -320 {}
N 1560 -320 1560 -320 {}
C {sg13g2_pr/npn13G2.sym} 1600 420 0 0 {name=QRF model=npn13G2 spiceprefix=X Nx=8}
T {target drop, 390 uA, x8 for lower noise} 1480 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 420 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1580 360 1580 420 {}
N 1620 450 1620 470 {}
N 1620 470 1620 490 {}
C {sg13g2_pr/rppd.sym} 1620 520 0 0 {name=RERF w=0.5u l=14.07u b=0 model=rppd body=VSS spiceprefix=X m=8}
N 1620 550 1620 640 {}
C {sg13g2_pr/cap_cpara.sym} 1680 520 0 0 {name=CWERF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 550 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1620 470 1680 470 {}
N 1680 470 1680 490 {}
N 1720 -370 1720 -310 {}
N 1620 -400 1720 -400 {}
N 1720 -400 1720 -370 {}
N 1720 -310 1720 -280 {}
N 1720 -280 1720 -160 {}
N 1720 -160 1720 -40 {}
N 1720 -40 2040 -40 {}
N 2040 -40 2040 0 {}
N 2040 0 2080 0 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -220 0 0 {name=CXF model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
T {damps the replica loop} 1740 -20 0 0 0.2 0.2 {}
N 1720 -280 1800 -280 {}
N 1800 -280 1800 -250 {}
C {lab_pin.sym} 1800 -190 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1780 -130 0 0 {name=CWXRF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 1720 -160 1780 -160 {}
N 1780 -160 1780 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MA1 l=0.5u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide for noise, wider peaks at ff_cold} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 0 0 1 {name=MA2 l=0.5u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 2120 30 2120 80 {}
N 2120 80 2220 80 {}
N 2220 80 2320 80 {}
N 2320 80 2320 30 {}
N 2220 80 2220 200 {}
N 2220 200 2220 390 {}
C {sg13g2_pr/npn13G2.sym} 2200 420 0 0 {name=QOT model=npn13G2 spiceprefix=X Nx=4}
T {320 uA tail from VBT, off without IREF} 1900 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 420 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 2180 360 2180 420 {}
N 2220 450 2220 470 {}
N 2220 470 2220 490 {}
C {sg13g2_pr/rppd.sym} 2220 520 0 0 {name=REOT w=0.5u l=9u b=0 model=rppd body=VSS spiceprefix=X m=4}
N 2220 550 2220 640 {}
C {sg13g2_pr/cap_cpara.sym} 2280 230 0 0 {name=CWOT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2280 260 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 2220 200 2280 200 {}
N 2280 200 2280 200 {}
N 0 360 60 360 {}
N 60 360 140 360 {}
N 140 360 1300 360 {}
N 1300 360 1580 360 {}
N 1580 360 2180 360 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MP1 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {OTA load} 2140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -300 0 1 {name=MP2 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2120 -330 2120 -680 {}
C {lab_pin.sym} 2120 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 2320 -330 2320 -680 {}
C {lab_pin.sym} 2320 -300 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 2120 -270 2120 -200 {}
N 2120 -200 2120 -150 {}
N 2120 -150 2120 -30 {}
N 2080 -300 2060 -300 {}
N 2060 -300 2060 -200 {}
N 2060 -200 2120 -200 {}
N 2320 -270 2320 -200 {}
N 2320 -200 2320 -150 {}
N 2320 -150 2320 -30 {}
N 2360 -300 2380 -300 {}
N 2380 -300 2380 -200 {}
N 2380 -200 2320 -200 {}
C {sg13g2_pr/cap_cpara.sym} 2180 -120 0 0 {name=CWDA1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2180 -90 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 2120 -150 2180 -150 {}
N 2180 -150 2180 -150 {}
C {sg13g2_pr/cap_cpara.sym} 2260 -120 0 0 {name=CWDA2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2260 -90 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 2320 -150 2260 -150 {}
N 2260 -150 2260 -150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -300 0 1 {name=MP1O l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x1/2 output mirror} 1800 -330 0 0 0.2 0.2 {}
N 1940 -330 1940 -680 {}
C {lab_pin.sym} 1940 -300 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 1980 -300 2000 -300 {}
N 2000 -300 2000 -200 {}
N 2000 -200 2060 -200 {}
N 1940 -270 1940 -180 {}
N 1940 -180 1940 100 {}
N 1940 100 1940 130 {}
C {sg13g2_pr/cap_cpara.sym} 1880 -150 0 0 {name=CWDN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 -120 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 1940 -180 1880 -180 {}
N 1880 -180 1880 -180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 160 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output mirror} 1780 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 160 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1940 190 1940 640 {}
N 1900 160 1880 160 {}
N 1880 160 1880 100 {}
N 1880 100 1940 100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -300 0 0 {name=MP2O l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x1/2 output mirror} 2520 -330 0 0 0.2 0.2 {}
N 2500 -330 2500 -680 {}
C {lab_pin.sym} 2500 -300 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 2460 -300 2440 -300 {}
N 2440 -300 2440 -200 {}
N 2440 -200 2380 -200 {}
N 2500 -270 2500 -100 {}
N 2500 -100 2500 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 160 0 0 {name=MN2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output mirror} 2520 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 160 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 2500 190 2500 640 {}
N 1940 100 2460 100 {}
N 2460 100 2460 160 {}
N 2500 -100 2560 -100 {}
N 2560 -100 2600 -100 {}
N 2600 -100 2700 -100 {}
N 2600 -100 2600 -560 {}
N 2600 -560 1340 -560 {}
C {sg13g2_pr/cap_cpara.sym} 2560 -40 0 0 {name=CWVPG model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2560 -10 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 2560 -100 2560 -70 {}
T {V-to-I: VCTRL against VREF sets the current in a replica of one ring load, the amplifier drives VPG until the drop matches} -200 -780 0 0 0.3 0.3 {}
