v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=VCTRL}
C {opin.sym} -200 -270 0 0 {name=p2 lab=VPG}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=VBT}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RBF w=0.5u l=11.58u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=VBF}
T {50 ns bias filter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CBF model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {50 ns bias filter} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QPD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 0 0 0 {name=l6 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 860 30 0 1 {name=l7 sig_type=std_logic lab=EPD}
C {lab_pin.sym} 860 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {20 uA PMOS bias} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=REPD w=0.5u l=34.89u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 sig_type=std_logic lab=EPD}
C {lab_pin.sym} 1260 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {20 uA PMOS bias} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPD l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {W/L 8, low overdrive} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RPF w=0.5u l=18.88u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 30 0 1 {name=l16 sig_type=std_logic lab=VBPF}
T {40 ns gate filter} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CPF model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l17 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 0 350 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {40 ns gate filter} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MV l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 320 0 0 {name=l20 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 440 350 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 440 320 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {60 uA} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=RV w=2u l=69.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 290 0 1 {name=l23 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 840 350 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {VREF about 0.58 V} 880 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 320 0 0 {name=CVF model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l25 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 350 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {VREF filter} 1300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=MS1 l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 320 0 0 {name=l28 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 1700 350 0 1 {name=l29 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1700 320 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {30 uA tail} 1720 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=MS2 l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 320 0 0 {name=l32 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 2120 350 0 1 {name=l33 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2120 320 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {30 uA tail} 2140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M1 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 640 0 0 {name=l36 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l38 sig_type=std_logic lab=S1}
T {W=60 L=1, gm well above 1/RD} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=M2 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l39 sig_type=std_logic lab=S2}
C {lab_pin.sym} 400 640 0 0 {name=l40 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 440 670 0 1 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 440 640 0 1 {name=l42 sig_type=std_logic lab=S2}
T {W=60 L=1, gm well above 1/RD} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 640 0 0 {name=RD w=1u l=54.03u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 610 0 1 {name=l43 sig_type=std_logic lab=S1}
C {lab_pin.sym} 840 670 0 1 {name=l44 sig_type=std_logic lab=S2}
T {14 kohm sets Kvco} 880 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=MND l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l45 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1240 640 0 0 {name=l46 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1280 670 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 640 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {L=2 for output resistance} 1300 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MNO l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660 640 0 0 {name=l50 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1700 670 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 640 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {L=2 for output resistance} 1720 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 640 0 0 {name=RR w=2u l=61.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 610 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 670 0 1 {name=l54 sig_type=std_logic lab=X}
T {ring load x8} 2140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MR l=0.5u w=3.125u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l56 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 20 990 0 1 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 960 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {ring PMOS / 8} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 960 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 930 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 960 0 0 {name=l60 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 440 990 0 1 {name=l61 sig_type=std_logic lab=EX}
C {lab_pin.sym} 440 960 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {fixed share, 82 uA} 460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=REX w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 930 0 1 {name=l63 sig_type=std_logic lab=EX}
C {lab_pin.sym} 840 990 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {fixed share, 82 uA} 880 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 960 0 0 {name=RRF w=2u l=76.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 930 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 990 0 1 {name=l66 sig_type=std_logic lab=XR}
T {target drop 0.48 V} 1300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 960 0 0 {name=QRF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 930 0 1 {name=l67 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1660 960 0 0 {name=l68 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1700 990 0 1 {name=l69 sig_type=std_logic lab=ERF}
C {lab_pin.sym} 1700 960 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {target drop, 49 uA} 1720 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 960 0 0 {name=RERF w=0.5u l=14.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 930 0 1 {name=l71 sig_type=std_logic lab=ERF}
C {lab_pin.sym} 2100 990 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {target drop, 49 uA} 2140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RXF w=0.5u l=11.58u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 1250 0 1 {name=l73 sig_type=std_logic lab=XR}
C {lab_pin.sym} 0 1310 0 1 {name=l74 sig_type=std_logic lab=XRF}
T {50 ns reference filter} 40 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1280 0 0 {name=CXF model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l75 sig_type=std_logic lab=XRF}
C {lab_pin.sym} 420 1310 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {50 ns reference filter} 460 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1280 0 0 {name=ROT w=0.5u l=12.22u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 840 1250 0 1 {name=l77 sig_type=std_logic lab=OT}
C {lab_pin.sym} 840 1310 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {80 uA, starts itself} 880 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=MA1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l79 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 1240 1280 0 0 {name=l80 sig_type=std_logic lab=XRF}
C {lab_pin.sym} 1280 1310 0 1 {name=l81 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1280 1280 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {L=0.5 keeps node X fast} 1300 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=MA2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l83 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 1660 1280 0 0 {name=l84 sig_type=std_logic lab=X}
C {lab_pin.sym} 1700 1310 0 1 {name=l85 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1700 1280 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {L=0.5 keeps node X fast} 1720 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1280 0 0 {name=l88 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 2120 1310 0 1 {name=l89 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 2120 1280 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {OTA load} 2140 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l92 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 20 1630 0 1 {name=l93 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 20 1600 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {OTA load} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MP1O l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1600 0 0 {name=l96 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 440 1630 0 1 {name=l97 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 440 1600 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {x2 output mirror} 460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MP2O l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l100 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 860 1630 0 1 {name=l101 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 860 1600 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {x2 output mirror} 880 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l103 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1240 1600 0 0 {name=l104 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1280 1630 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1600 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {x2 output mirror} 1300 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MN2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l107 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1660 1600 0 0 {name=l108 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1700 1630 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1600 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {x2 output mirror} 1720 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=CWVBF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l111 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 2100 1630 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {local route} 2140 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=CWVBP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1890 0 1 {name=l113 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 1950 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {local route} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1920 0 0 {name=CWVBPF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 1890 0 1 {name=l115 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 420 1950 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {local route} 460 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1920 0 0 {name=CWEPD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1890 0 1 {name=l117 sig_type=std_logic lab=EPD}
C {lab_pin.sym} 840 1950 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {local route} 880 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1920 0 0 {name=CWVREF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l119 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 1950 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {local route} 1300 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1920 0 0 {name=CWS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1890 0 1 {name=l121 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1680 1950 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {local route} 1720 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1920 0 0 {name=CWS2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1890 0 1 {name=l123 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2100 1950 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {local route} 2140 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=CWD2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2210 0 1 {name=l125 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 2270 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {local route} 40 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2240 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2210 0 1 {name=l127 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 2270 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {local route} 460 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2240 0 0 {name=CWEX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 2210 0 1 {name=l129 sig_type=std_logic lab=EX}
C {lab_pin.sym} 840 2270 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {local route} 880 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2240 0 0 {name=CWXR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 2210 0 1 {name=l131 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1260 2270 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {local route} 1300 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2240 0 0 {name=CWERF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2210 0 1 {name=l133 sig_type=std_logic lab=ERF}
C {lab_pin.sym} 1680 2270 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {local route} 1720 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2240 0 0 {name=CWXRF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2210 0 1 {name=l135 sig_type=std_logic lab=XRF}
C {lab_pin.sym} 2100 2270 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {local route} 2140 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2560 0 0 {name=CWOT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2530 0 1 {name=l137 sig_type=std_logic lab=OT}
C {lab_pin.sym} 0 2590 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {local route} 40 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2560 0 0 {name=CWDA1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2530 0 1 {name=l139 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 420 2590 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {local route} 460 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2560 0 0 {name=CWDA2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 2530 0 1 {name=l141 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 840 2590 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {local route} 880 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2560 0 0 {name=CWDN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 2530 0 1 {name=l143 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1260 2590 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {local route} 1300 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2560 0 0 {name=CWVPG model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2530 0 1 {name=l145 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1680 2590 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {local route} 1720 2600 0 0 0.2 0.2 {}
