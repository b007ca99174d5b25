v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -400 120 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {ipin.sym} -400 240 0 0 {name=p6 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CIP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 130 0 0 {name=l2 sig_type=std_logic lab=GATE1P}
T {blocks divider level} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 100 0 0 {name=CIN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 130 0 0 {name=l4 sig_type=std_logic lab=GATE1N}
T {blocks divider level} 350 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 100 0 0 {name=RGP1 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 130 0 0 {name=l6 sig_type=std_logic lab=GATE1P}
T {linear gate bias, 40 kohm} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 100 0 0 {name=RGN1 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 70 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 960 130 0 0 {name=l8 sig_type=std_logic lab=GATE1N}
T {linear gate bias, 40 kohm} 990 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l9 sig_type=std_logic lab=OUT1N}
C {lab_pin.sym} 1260 100 0 0 {name=l10 sig_type=std_logic lab=GATE1P}
C {lab_pin.sym} 1300 130 0 0 {name=l11 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 1300 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {fast, offset blocked} 1310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l13 sig_type=std_logic lab=OUT1P}
C {lab_pin.sym} 1580 100 0 0 {name=l14 sig_type=std_logic lab=GATE1N}
C {lab_pin.sym} 1620 130 0 0 {name=l15 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 1620 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {fast, offset blocked} 1630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RTAIL1 w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l17 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 0 390 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {tail near 150 uA} 30 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 360 0 0 {name=RLP1 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 330 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 390 0 0 {name=l20 sig_type=std_logic lab=OUT1P}
T {load, gain near 3} 350 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 360 0 0 {name=RLN1 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 330 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 390 0 0 {name=l22 sig_type=std_logic lab=OUT1N}
T {load, gain near 3} 670 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 360 0 0 {name=CP2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 330 0 0 {name=l23 sig_type=std_logic lab=OUT1P}
C {lab_pin.sym} 960 390 0 0 {name=l24 sig_type=std_logic lab=GATE2P}
T {drops first-stage offset} 990 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 360 0 0 {name=CN2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 330 0 0 {name=l25 sig_type=std_logic lab=OUT1N}
C {lab_pin.sym} 1280 390 0 0 {name=l26 sig_type=std_logic lab=GATE2N}
T {drops first-stage offset} 1310 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 360 0 0 {name=RGP2 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 330 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1600 390 0 0 {name=l28 sig_type=std_logic lab=GATE2P}
T {linear gate bias, 40 kohm} 1630 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=RGN2 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 0 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 650 0 0 {name=l30 sig_type=std_logic lab=GATE2N}
T {linear gate bias, 40 kohm} 30 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 620 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 590 0 0 {name=l31 sig_type=std_logic lab=OUT2N}
C {lab_pin.sym} 300 620 0 0 {name=l32 sig_type=std_logic lab=GATE2P}
C {lab_pin.sym} 340 650 0 0 {name=l33 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 340 620 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {same as first stage} 350 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 620 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 590 0 0 {name=l35 sig_type=std_logic lab=OUT2P}
C {lab_pin.sym} 620 620 0 0 {name=l36 sig_type=std_logic lab=GATE2N}
C {lab_pin.sym} 660 650 0 0 {name=l37 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 660 620 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {same as first stage} 670 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 620 0 0 {name=RTAIL2 w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 590 0 0 {name=l39 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 960 650 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {tail near 150 uA} 990 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 620 0 0 {name=RLP2 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 590 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 650 0 0 {name=l42 sig_type=std_logic lab=OUT2P}
T {load, gain near 3} 1310 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 620 0 0 {name=RLN2 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 650 0 0 {name=l44 sig_type=std_logic lab=OUT2N}
T {load, gain near 3} 1630 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CP3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l45 sig_type=std_logic lab=OUT2P}
C {lab_pin.sym} 0 910 0 0 {name=l46 sig_type=std_logic lab=GATE3P}
T {drops second-stage offset} 30 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 880 0 0 {name=CN3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l47 sig_type=std_logic lab=OUT2N}
C {lab_pin.sym} 320 910 0 0 {name=l48 sig_type=std_logic lab=GATE3N}
T {drops second-stage offset} 350 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 880 0 0 {name=RGP3 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 850 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 910 0 0 {name=l50 sig_type=std_logic lab=GATE3P}
T {linear gate bias, 40 kohm} 670 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=RGN3 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 850 0 0 {name=l51 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 960 910 0 0 {name=l52 sig_type=std_logic lab=GATE3N}
T {linear gate bias, 40 kohm} 990 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=MP3 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l53 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1260 880 0 0 {name=l54 sig_type=std_logic lab=GATE3P}
C {lab_pin.sym} 1300 910 0 0 {name=l55 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 1300 880 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {large for offset} 1310 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MN3 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 0 {name=l57 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1580 880 0 0 {name=l58 sig_type=std_logic lab=GATE3N}
C {lab_pin.sym} 1620 910 0 0 {name=l59 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 1620 880 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {large for offset} 1630 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1140 0 0 {name=RTAIL3 w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1110 0 0 {name=l61 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 0 1170 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {tail near 230 uA} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1140 0 0 {name=MMD l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1110 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1140 0 0 {name=l64 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 340 1170 0 0 {name=l65 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 340 1140 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {mirror, tracks inverter} 350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1140 0 0 {name=MMO l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1110 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1140 0 0 {name=l68 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 660 1170 0 0 {name=l69 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 660 1140 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {mirror, tracks inverter} 670 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1140 0 0 {name=MNS l=0.2u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1110 0 0 {name=l71 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 940 1140 0 0 {name=l72 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 980 1170 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1140 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {sets duty at 50%} 990 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1140 0 0 {name=MPS l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1110 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1140 0 0 {name=l76 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1300 1170 0 0 {name=l77 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1300 1140 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {L as mirror, tracks it} 1310 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1140 0 0 {name=MNO l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 0 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 1140 0 0 {name=l80 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1620 1170 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1140 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {drives the buffer input} 1630 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPO l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l84 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 20 1430 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 1400 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {drives the buffer input} 30 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l87 sig_type=std_logic lab=GATE1P}
C {lab_pin.sym} 320 1430 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {local wire} 350 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l89 sig_type=std_logic lab=GATE1N}
C {lab_pin.sym} 640 1430 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {local wire} 670 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1370 0 0 {name=l91 sig_type=std_logic lab=OUT1P}
C {lab_pin.sym} 960 1430 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {local wire} 990 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1400 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l93 sig_type=std_logic lab=OUT1N}
C {lab_pin.sym} 1280 1430 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {local wire} 1310 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1400 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 0 {name=l95 sig_type=std_logic lab=GATE2P}
C {lab_pin.sym} 1600 1430 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {local wire} 1630 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1660 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1630 0 0 {name=l97 sig_type=std_logic lab=GATE2N}
C {lab_pin.sym} 0 1690 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {local wire} 30 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1660 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1630 0 0 {name=l99 sig_type=std_logic lab=OUT2P}
C {lab_pin.sym} 320 1690 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {local wire} 350 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1660 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1630 0 0 {name=l101 sig_type=std_logic lab=OUT2N}
C {lab_pin.sym} 640 1690 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {local wire} 670 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1660 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1630 0 0 {name=l103 sig_type=std_logic lab=GATE3P}
C {lab_pin.sym} 960 1690 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {local wire} 990 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1660 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 0 {name=l105 sig_type=std_logic lab=GATE3N}
C {lab_pin.sym} 1280 1690 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {local wire} 1310 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1660 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1630 0 0 {name=l107 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1600 1690 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {local wire} 1630 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l109 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 0 1950 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {local wire} 30 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1920 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l111 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 320 1950 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {local wire} 350 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1920 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1890 0 0 {name=l113 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 1950 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {local wire} 670 1960 0 0 0.2 0.2 {}
