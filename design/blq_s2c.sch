v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -600 -700 220 -700 {}
N -600 -60 -380 -60 {}
N -600 300 -380 300 {}
N -600 560 -520 560 {}
N -600 620 -520 620 {}
N -600 700 300 700 {}
N -320 -60 -60 -60 {}
N -320 300 160 300 {}
N -60 -60 60 -60 {}
N 20 -120 20 460 {}
N 20 460 160 460 {}
N 60 -60 60 0 {}
N 60 0 120 0 {}
N 120 0 180 0 {}
N 160 300 460 300 {}
N 160 460 490 460 {}
N 220 -700 380 -700 {}
N 220 -230 220 -700 {}
N 220 -170 220 -120 {}
N 220 -120 20 -120 {}
N 220 -120 220 -30 {}
N 220 30 220 60 {}
N 220 60 300 60 {}
N 300 60 300 120 {}
N 300 60 340 60 {}
N 300 180 300 700 {}
N 300 700 1060 700 {}
N 340 60 380 60 {}
N 380 -700 980 -700 {}
N 380 -230 380 -700 {}
N 380 -170 380 -60 {}
N 380 -60 380 -30 {}
N 380 -60 480 -60 {}
N 380 60 380 30 {}
N 460 0 420 0 {}
N 460 300 460 0 {}
N 460 300 540 300 {}
N 480 -60 580 -60 {}
N 540 300 540 270 {}
N 550 460 1220 460 {}
N 640 -60 820 -60 {}
N 780 -120 780 200 {}
N 780 200 780 580 {}
N 780 580 1250 580 {}
N 820 -60 860 -60 {}
N 860 -60 860 0 {}
N 860 0 900 0 {}
N 900 0 940 0 {}
N 980 -700 1140 -700 {}
N 980 -230 980 -700 {}
N 980 -170 980 -120 {}
N 980 -120 780 -120 {}
N 980 -120 980 -30 {}
N 980 30 980 60 {}
N 980 60 1060 60 {}
N 1060 60 1060 120 {}
N 1060 60 1100 60 {}
N 1060 180 1060 700 {}
N 1060 700 1820 700 {}
N 1100 60 1140 60 {}
N 1140 -700 1740 -700 {}
N 1140 -230 1140 -700 {}
N 1140 -170 1140 -60 {}
N 1140 -60 1140 -30 {}
N 1140 -60 1240 -60 {}
N 1140 60 1140 30 {}
N 1220 0 1180 0 {}
N 1220 200 1220 0 {}
N 1220 460 1220 200 {}
N 1220 460 1300 460 {}
N 1240 -60 1290 -60 {}
N 1290 -60 1340 -60 {}
N 1300 460 1300 430 {}
N 1310 580 1460 580 {}
N 1400 -60 1460 -60 {}
N 1460 -60 1660 -60 {}
N 1460 580 1980 580 {}
N 1660 -120 2160 -120 {}
N 1660 -60 1660 -120 {}
N 1660 -60 1660 0 {}
N 1660 0 1700 0 {}
N 1700 -320 1940 -320 {}
N 1700 -260 1700 -320 {}
N 1700 -260 1700 -150 {}
N 1700 -150 1740 -150 {}
N 1740 -700 1900 -700 {}
N 1740 -290 1740 -700 {}
N 1740 -230 1740 -150 {}
N 1740 -150 1740 -30 {}
N 1740 30 1740 60 {}
N 1740 60 1820 60 {}
N 1820 60 1820 120 {}
N 1820 60 1860 60 {}
N 1820 180 1820 700 {}
N 1820 700 2340 700 {}
N 1860 60 1900 60 {}
N 1900 -700 2260 -700 {}
N 1900 -290 1900 -700 {}
N 1900 -230 1900 -100 {}
N 1900 -100 1900 -30 {}
N 1900 -100 2040 -100 {}
N 1900 60 1900 30 {}
N 1940 -320 1940 -260 {}
N 1980 0 1940 0 {}
N 1980 580 1980 0 {}
N 1980 580 2540 580 {}
N 2040 -440 2600 -440 {}
N 2040 -100 2040 -440 {}
N 2160 -120 2160 0 {}
N 2160 0 2220 0 {}
N 2220 -320 2220 -260 {}
N 2260 -700 2420 -700 {}
N 2260 -290 2260 -700 {}
N 2260 -230 2260 -100 {}
N 2260 -100 2260 -30 {}
N 2260 -100 2600 -100 {}
N 2260 30 2260 60 {}
N 2260 60 2340 60 {}
N 2340 60 2340 120 {}
N 2340 60 2380 60 {}
N 2340 180 2340 700 {}
N 2340 700 2820 700 {}
N 2380 60 2420 60 {}
N 2420 -700 2860 -700 {}
N 2420 -290 2420 -700 {}
N 2420 -230 2420 -150 {}
N 2420 -150 2420 -30 {}
N 2420 60 2420 30 {}
N 2460 -320 2220 -320 {}
N 2460 -260 2460 -320 {}
N 2460 -260 2460 -150 {}
N 2460 -150 2420 -150 {}
N 2500 0 2460 0 {}
N 2540 0 2500 0 {}
N 2540 580 2540 0 {}
N 2600 -440 2820 -440 {}
N 2600 -100 3020 -100 {}
N 2740 380 2780 380 {}
N 2740 640 2740 380 {}
N 2820 -440 2820 -200 {}
N 2820 -200 2820 200 {}
N 2820 200 2820 350 {}
N 2820 410 2820 700 {}
N 2820 700 2860 700 {}
N 2860 -700 3020 -700 {}
N 2860 -230 2860 -700 {}
N 2860 -170 2860 100 {}
N 2860 100 2860 170 {}
N 2860 100 3340 100 {}
N 2860 230 2860 700 {}
N 2860 700 3060 700 {}
N 2960 -620 2960 -520 {}
N 2960 -520 2980 -520 {}
N 3020 -700 3060 -700 {}
N 3020 -550 3020 -700 {}
N 3020 -490 3020 -200 {}
N 3020 -200 3020 -100 {}
N 3020 -100 3020 200 {}
N 3060 -700 3340 -700 {}
N 3060 -230 3060 -700 {}
N 3060 -170 3060 -60 {}
N 3060 -60 3060 170 {}
N 3060 -60 3300 -60 {}
N 3060 230 3060 700 {}
N 3060 700 3340 700 {}
N 3300 -200 3300 -60 {}
N 3300 -60 3300 200 {}
N 3300 -60 3540 -60 {}
N 3340 -700 3540 -700 {}
N 3340 -230 3340 -700 {}
N 3340 -170 3340 100 {}
N 3340 100 3340 170 {}
N 3340 100 3500 100 {}
N 3340 230 3340 700 {}
N 3340 700 3540 700 {}
N 3500 -200 3500 100 {}
N 3500 100 3500 200 {}
N 3500 100 3680 100 {}
N 3540 -700 3860 -700 {}
N 3540 -230 3540 -700 {}
N 3540 -170 3540 -60 {}
N 3540 -60 3540 170 {}
N 3540 -60 3940 -60 {}
N 3540 230 3540 700 {}
N 3540 700 3860 700 {}
N 3680 100 3820 100 {}
N 3820 -200 3820 100 {}
N 3820 100 3820 200 {}
N 3860 -700 4060 -700 {}
N 3860 -230 3860 -450 {}
N 3860 -170 3860 140 {}
N 3860 140 3860 170 {}
N 3860 140 4340 140 {}
N 3860 230 3860 700 {}
N 3860 700 4060 700 {}
N 3940 -60 4020 -60 {}
N 4020 -200 4020 -60 {}
N 4020 -60 4020 200 {}
N 4060 -700 4340 -700 {}
N 4060 -230 4060 -450 {}
N 4060 -170 4060 -100 {}
N 4060 -100 4060 170 {}
N 4060 -100 4300 -100 {}
N 4060 230 4060 700 {}
N 4060 700 4340 700 {}
N 4300 -200 4300 -100 {}
N 4300 -100 4300 200 {}
N 4300 -100 4540 -100 {}
N 4340 -700 4540 -700 {}
N 4340 -230 4340 -450 {}
N 4340 -170 4340 140 {}
N 4340 140 4340 170 {}
N 4340 140 4500 140 {}
N 4340 230 4340 700 {}
N 4340 700 4540 700 {}
N 4500 -200 4500 140 {}
N 4500 140 4500 200 {}
N 4500 140 4760 140 {}
N 4760 140 4960 140 {}
N 4540 -700 4840 -700 {}
N 4540 -230 4540 -450 {}
N 4540 -170 4540 -100 {}
N 4540 -100 4540 170 {}
N 4540 -100 4700 -100 {}
N 4540 230 4540 700 {}
N 4540 700 4760 700 {}
N 4760 700 4840 700 {}
N 4700 -100 4860 -100 {}
N 4860 -100 4960 -100 {}
N 4840 -700 5260 -700 {}
N 4840 700 5260 700 {}
N 5180 0 5220 0 {}
N 5220 -200 5220 0 {}
N 5220 0 5220 200 {}
N 5260 -700 5460 -700 {}
N 5260 -230 5260 -700 {}
N 5260 -170 5260 0 {}
N 5260 0 5260 170 {}
N 5260 0 5340 0 {}
N 5260 230 5260 700 {}
N 5260 700 5460 700 {}
N 5340 0 5340 300 {}
N 5340 0 5420 0 {}
N 5340 300 5340 640 {}
N 5340 640 2740 640 {}
N 5420 -200 5420 0 {}
N 5420 0 5420 200 {}
N 5460 -700 5600 -700 {}
N 5460 -230 5460 -700 {}
N 5460 -170 5460 0 {}
N 5460 0 5460 170 {}
N 5460 0 5500 0 {}
N 5460 230 5460 700 {}
N 5460 700 5600 700 {}
N 5500 -620 2960 -620 {}
N 5500 -520 5500 -620 {}
N 5500 0 5500 -520 {}
N 3860 -450 4700 -450 {}
N 4700 -570 4700 -700 {}
N 4700 -510 4700 -450 {}
N 4760 140 4760 190 {}
N 4760 250 4760 700 {}
N 4860 -100 4860 -50 {}
C {ipin.sym} -600 -60 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 300 0 0 {name=p2 lab=INN}
C {opin.sym} 4960 140 0 0 {name=p3 lab=OUT}
C {opin.sym} 4960 -100 0 0 {name=p7 lab=OUTB}
C {iopin.sym} -600 -700 0 1 {name=p4 lab=VDD}
C {iopin.sym} -600 700 0 1 {name=p5 lab=VSS}
C {ipin.sym} -600 560 0 0 {name=p6 lab=VCM}
C {ipin.sym} -600 620 0 0 {name=p8 lab=PD}
C {lab_pin.sym} -520 620 0 0 {name=l80 sig_type=std_logic lab=PD}
C {lab_pin.sym} -520 560 0 0 {name=l1 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} -350 -60 3 0 {name=CIP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -350 300 3 0 {name=CIN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -60 -30 0 0 {name=RG1P w=0.5e-6 l=12.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=M1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 220 -200 0 0 {name=RL1N w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 380 -200 0 0 {name=RL1P w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=RT1 w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 540 240 0 0 {name=RG1N w=0.5e-6 l=12.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 210 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=G1P}
C {lab_wire.sym} 160 300 0 0 {name=l7 sig_type=std_logic lab=G1N}
C {lab_wire.sym} 340 60 0 0 {name=l8 sig_type=std_logic lab=S1}
C {sg13g2_pr/cap_cmim.sym} 610 -60 3 0 {name=C2P model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 820 -30 0 0 {name=RG2P w=0.5e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M2P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 1 {name=M2N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 460 3 0 {name=C2N model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1300 400 0 0 {name=RG2N w=0.5e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l12 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rppd.sym} 980 -200 0 0 {name=RL2N w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1140 -200 0 0 {name=RL2P w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1060 150 0 0 {name=RT2 w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 480 -60 0 0 {name=l13 sig_type=std_logic lab=D1P}
C {lab_wire.sym} 160 460 0 0 {name=l14 sig_type=std_logic lab=D1N}
C {lab_wire.sym} 900 0 0 0 {name=l15 sig_type=std_logic lab=G2P}
C {lab_wire.sym} 1220 200 0 0 {name=l16 sig_type=std_logic lab=G2N}
C {lab_wire.sym} 1100 60 0 0 {name=l17 sig_type=std_logic lab=S2}
C {sg13g2_pr/cap_cmim.sym} 1370 -60 3 0 {name=C3P model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1460 -30 0 0 {name=RG3P w=0.5e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1280 580 3 0 {name=C3N model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1460 610 0 0 {name=RG3N w=0.5e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 640 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 1290 -60 0 0 {name=l20 sig_type=std_logic lab=D2P}
C {lab_wire.sym} 780 200 0 0 {name=l21 sig_type=std_logic lab=D2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 0 0 0 {name=M3AP l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 1 {name=M3AN l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -260 0 0 {name=MMDA l=0.2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -260 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -260 0 1 {name=MMOA l=0.2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -260 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1820 150 0 0 {name=RT3A w=1e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M3BP l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 1 {name=M3BN l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -260 0 0 {name=MMOB l=0.2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -260 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -260 0 1 {name=MMDB l=0.2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -260 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2340 150 0 0 {name=RT3B w=1e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2160 0 0 0 {name=l30 sig_type=std_logic lab=G3P}
C {lab_wire.sym} 2500 0 0 0 {name=l31 sig_type=std_logic lab=G3N}
C {lab_wire.sym} 1860 60 0 0 {name=l32 sig_type=std_logic lab=S3A}
C {lab_wire.sym} 2380 60 0 0 {name=l33 sig_type=std_logic lab=S3B}
C {lab_wire.sym} 1700 -320 0 0 {name=l34 sig_type=std_logic lab=MIRA}
C {lab_wire.sym} 2460 -320 0 0 {name=l35 sig_type=std_logic lab=MIRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -200 0 0 {name=MPSA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 200 0 0 {name=MNSA l=0.13u w=2.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -200 0 0 {name=MPSB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -200 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 200 0 0 {name=MNSB l=0.13u w=2.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2600 -440 0 0 {name=l40 sig_type=std_logic lab=COMP}
C {lab_wire.sym} 2600 -100 0 0 {name=l41 sig_type=std_logic lab=COMPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 380 0 0 {name=MNF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 380 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -520 0 0 {name=MPF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -520 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -200 0 0 {name=MPXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 200 0 0 {name=MNXA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 200 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -200 0 0 {name=MPXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -200 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 200 0 0 {name=MNXB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -200 0 0 {name=MPO l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 200 0 0 {name=MNO l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -200 0 0 {name=MPOB l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 -200 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 200 0 0 {name=MNOB l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3680 100 0 0 {name=l52 sig_type=std_logic lab=DRIVE}
C {lab_wire.sym} 3940 -60 0 0 {name=l53 sig_type=std_logic lab=DRIVEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -200 0 0 {name=MPYA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -200 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 200 0 0 {name=MNYA l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 200 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -200 0 0 {name=MPYB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -200 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 200 0 0 {name=MNYB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 200 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -200 0 0 {name=MPD l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 -200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 200 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 200 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 -200 0 0 {name=MPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 -200 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 200 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 200 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5180 0 0 1 {name=l68 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 5340 300 0 0 {name=l69 sig_type=std_logic lab=PDI}
C {lab_wire.sym} 5500 -520 0 0 {name=l70 sig_type=std_logic lab=RUN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -540 0 0 {name=MPHO l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -540 0 0 {name=l81 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4700 -540 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 4200 -450 0 0 {name=l83 sig_type=std_logic lab=VDDO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 220 0 0 {name=MNCO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 220 0 0 {name=l84 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4760 220 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 -20 0 0 {name=MNCOB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -20 0 0 {name=l86 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4860 -20 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 10 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {header, off in power-down: the output} 4720 -600 0 0 0.2 0.2 {}
T {stage cannot rise once PD is high} 4720 -580 0 0 0.2 0.2 {}
T {wide, so that it slows OUT little} 4720 -560 0 0 0.2 0.2 {}
T {OUT and OUTB low in power-down} 4780 260 0 0 0.2 0.2 {}
T {5 x 5 um, divider load as before} -430 -130 0 0 0.2 0.2 {}
T {rhigh, 40 kohm} -180 20 0 0 0.2 0.2 {}
T {4 um, light on the divider} 130 90 0 0 0.2 0.2 {}
T {load, gain near 3} 240 -290 0 0 0.2 0.2 {}
T {tail near 150 uA} 320 200 0 0 0.2 0.2 {}
T {rhigh, 40 kohm} 560 500 0 0 0.2 0.2 {}
T {7 x 7 um, drops stage 1 offset} 530 -130 0 0 0.2 0.2 {}
T {rhigh, 20 kohm, settles in 3 ns} 700 20 0 0 0.2 0.2 {}
T {8 um for offset} 910 90 0 0 0.2 0.2 {}
T {tail near 170 uA} 1080 200 0 0 0.2 0.2 {}
T {rhigh, 20 kohm} 1320 410 0 0 0.2 0.2 {}
T {drops stage 2 offset} 1290 -130 0 0 0.2 0.2 {}
T {rhigh, 20 kohm} 1480 20 0 0 0.2 0.2 {}
T {rhigh, 20 kohm} 1480 660 0 0 0.2 0.2 {}
T {8 x 0.2 um for offset} 1700 90 0 0 0.2 0.2 {}
T {tail near 310 uA, fast COMP} 1840 200 0 0 0.2 0.2 {}
T {24 um, low overdrive: COMP level} 1690 -420 0 0 0.2 0.2 {}
T {tracks the inverters over corners} 1690 -400 0 0 0.2 0.2 {}
T {mirror image of pair A} 2210 90 0 0 0.2 0.2 {}
T {tail near 310 uA} 2360 200 0 0 0.2 0.2 {}
T {3 to 1, flat duty over corners} 2870 -290 0 0 0.2 0.2 {}
T {clamp, COMP low in power-down} 2830 430 0 0 0.2 0.2 {}
T {clamp, COMPB high in power-down} 3040 -560 0 0 0.2 0.2 {}
T {a quarter of the first inverter} 3260 -290 0 0 0.2 0.2 {}
T {so that it never holds} 3260 -270 0 0 0.2 0.2 {}
T {drives the buffer, N sized so that} 3770 -290 0 0 0.2 0.2 {}
T {OUT leads the buffer's loss} 3770 -270 0 0 0.2 0.2 {}
T {equal inverter on DRIVEB} 4000 290 0 0 0.2 0.2 {}
T {gives OUTB} 4000 310 0 0 0.2 0.2 {}
T {keeps OUT and OUTB complementary} 4270 -290 0 0 0.2 0.2 {}
T {weak PMOS, PDI low while VCM is up} 5200 -290 0 0 0.2 0.2 {}
T {RUN for the COMPB clamp} 5380 290 0 0 0.2 0.2 {}
