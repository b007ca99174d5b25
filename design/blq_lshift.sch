v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 540 -250 0 0 {name=p1 lab=INP}
C {ipin.sym} 1540 -250 0 1 {name=p2 lab=INN}
C {opin.sym} 900 -60 0 0 {name=p3 lab=CKP}
C {opin.sym} 1180 -60 0 1 {name=p4 lab=CKN}
C {opin.sym} 380 -20 0 1 {name=p9 lab=CKPL}
C {opin.sym} 1700 -20 0 0 {name=p10 lab=CKNL}
C {iopin.sym} 1040 60 0 0 {name=p5 lab=VBCK}
C {iopin.sym} 1040 110 0 0 {name=p11 lab=VBP}
C {iopin.sym} -160 -250 0 1 {name=p6 lab=IB}
C {iopin.sym} -160 -400 0 1 {name=p7 lab=VDD25}
C {iopin.sym} -160 420 0 1 {name=p8 lab=VSS}
N -160 -400 1640 -400 {}
N -160 420 1640 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MREF l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -340 0 0 {name=RC1 w=4e-6 l=1.7e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 1440 -340 0 0 {name=RC2 w=4e-6 l=1.7e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
T {about 130 ohm: 0.08 V off VCE} 660 -360 0 0 0.2 0.2 {}
T {at 0.6 mA, under 1.4 V} 660 -340 0 0 0.2 0.2 {}
T {about 130 ohm, as RC1} 1300 -360 0 0 0.2 0.2 {}
T {IB diode, thick oxide on VDD25} -150 -290 0 0 0.2 0.2 {}
N 20 -350 20 -400 {}
C {lab_pin.sym} 20 -320 0 1 {name=l9 sig_type=std_logic lab=VDD25}
N 20 -290 20 -250 {}
N -20 -320 -40 -320 {}
N -40 -320 -40 -250 {}
N -160 -250 -100 -250 {}
N -100 -250 -40 -250 {}
N -40 -250 20 -250 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -320 0 0 {name=MMIR l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 uA, 2 x IB} 200 -290 0 0 0.2 0.2 {}
N 180 -350 180 -400 {}
C {lab_pin.sym} 180 -320 0 1 {name=l10 sig_type=std_logic lab=VDD25}
N 140 -320 120 -320 {}
N 120 -320 120 -250 {}
N 120 -250 20 -250 {}
N 180 -290 180 80 {}
N 180 80 180 140 {}
N 180 140 180 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=MNR l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail reference, 1/30 of MT} 20 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 180 230 180 420 {}
N 140 200 120 200 {}
N 120 200 120 140 {}
N 120 140 180 140 {}
N 180 140 300 140 {}
N 300 140 560 140 {}
C {sg13g2_pr/npn13G2.sym} 620 -250 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, 0.6 mA} 660 -210 0 0 0.2 0.2 {}
N 640 -400 640 -370 {}
N 640 -310 640 -280 {}
C {lab_pin.sym} 640 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 540 -250 560 -250 {}
N 560 -250 600 -250 {}
N 640 -220 640 -190 {}
N 640 -190 640 -100 {}
N 640 -100 640 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MT1 l=0.5u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower tail, 30 x MNR} 660 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 560 140 560 200 {}
N 560 200 600 200 {}
N 640 230 640 420 {}
C {sg13g2_pr/cap_cmim.sym} 760 -130 0 0 {name=CC1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
T {coupling, 1.2 pF} 780 -170 0 0 0.2 0.2 {}
N 640 -190 760 -190 {}
N 760 -190 760 -160 {}
N 760 -100 760 -60 {}
N 760 -60 760 -30 {}
N 760 -60 840 -60 {}
N 840 -60 900 -60 {}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=RB1 w=0.5e-6 l=38e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
T {VBCK bias} 660 10 0 0 0.2 0.2 {}
N 760 30 760 60 {}
C {sg13g2_pr/cap_cpara.sym} 560 -160 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
N 560 -250 560 -190 {}
C {lab_pin.sym} 560 -130 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -40 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 640 -100 700 -100 {}
N 700 -100 700 -70 {}
C {lab_pin.sym} 700 -10 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
N 840 -60 840 -30 {}
C {lab_pin.sym} 840 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1460 -250 0 1 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
N 1440 -400 1440 -370 {}
N 1440 -310 1440 -280 {}
C {lab_pin.sym} 1440 -250 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 1540 -250 1520 -250 {}
N 1520 -250 1480 -250 {}
N 1440 -220 1440 -190 {}
N 1440 -190 1440 -100 {}
N 1440 -100 1440 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 1 {name=MT2 l=0.5u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 1520 140 1520 200 {}
N 1520 200 1480 200 {}
N 1440 230 1440 420 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -130 0 0 {name=CC2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
N 1440 -190 1320 -190 {}
N 1320 -190 1320 -160 {}
N 1320 -100 1320 -60 {}
N 1320 -60 1320 -30 {}
N 1320 -60 1240 -60 {}
N 1240 -60 1180 -60 {}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=RB2 w=0.5e-6 l=38e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
N 1320 30 1320 60 {}
C {sg13g2_pr/cap_cpara.sym} 1520 -160 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
N 1520 -250 1520 -190 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1380 -40 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
N 1440 -100 1380 -100 {}
N 1380 -100 1380 -70 {}
C {lab_pin.sym} 1380 -10 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 0 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
N 1240 -60 1240 -30 {}
C {lab_pin.sym} 1240 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 560 140 1520 140 {}
N 760 60 960 60 {}
N 960 60 1040 60 {}
N 1040 60 1320 60 {}
C {sg13g2_pr/cap_cpara.sym} 960 90 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 120 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 -180 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
N -100 -250 -100 -210 {}
C {lab_pin.sym} -100 -150 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
N 300 140 300 170 {}
C {lab_pin.sym} 300 230 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 -50 0 0 {name=CL1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {load clock, 0.1 pF: a smaller} 250 -170 0 0 0.2 0.2 {}
T {swing on the loads than on} 250 -150 0 0 0.2 0.2 {}
T {the tails keeps the high end} 250 -130 0 0 0.2 0.2 {}
N 640 -100 460 -100 {}
N 460 -100 460 -80 {}
N 460 -20 460 20 {}
N 460 -20 380 -20 {}
C {sg13g2_pr/rppd.sym} 460 50 0 0 {name=RL1 w=0.5e-6 l=38e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
T {VBP bias} 360 40 0 0 0.2 0.2 {}
N 460 80 460 110 {}
N 460 110 1040 110 {}
C {sg13g2_pr/cap_cpara.sym} 400 30 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
N 400 -20 400 0 {}
C {lab_pin.sym} 400 60 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1620 -50 0 0 {name=CL2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {as CL1} 1650 -90 0 0 0.2 0.2 {}
N 1440 -100 1620 -100 {}
N 1620 -100 1620 -80 {}
N 1620 -20 1620 20 {}
N 1620 -20 1700 -20 {}
C {sg13g2_pr/rppd.sym} 1620 50 0 0 {name=RL2 w=0.5e-6 l=38e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
N 1620 80 1620 110 {}
N 1620 110 1040 110 {}
C {sg13g2_pr/cap_cpara.sym} 1680 30 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
N 1680 -20 1680 0 {}
C {lab_pin.sym} 1680 60 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Emitter followers from the ring into the divider clock, AC coupled to the tails at VBCK and to the loads at VBP} -160 -480 0 0 0.3 0.3 {}
