v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -200 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 -210 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=VPG}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=VBT}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=B0}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=B1}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=B2}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Nx=1 near peak fT at 1.2 mA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Nx=1 near peak fT at 1.2 mA} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=ET}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Nx=2 tail, 1.2 mA} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RT w=4u l=3.46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l13 sig_type=std_logic lab=ET}
C {lab_pin.sym} 1260 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {0.28 V drop quiets the tail} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RLP w=2u l=7.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 30 0 1 {name=l16 sig_type=std_logic lab=OUTP}
T {1 kohm fixed share} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MLP l=0.5u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 2120 30 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2120 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W/L 50, 0.6 to 1.3 mS} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CFP model=cap_cmim w=6.55u l=6.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 350 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {centres band 7, trim after extraction} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=CBP0 model=cap_cmim w=3.69u l=3.69u m=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 350 0 1 {name=l24 sig_type=std_logic lab=SP0}
T {period weight 1} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=MSP0 l=0.45u w=10.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l25 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 820 320 0 0 {name=l26 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 860 350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {0.5 um per fF for Q near 10} 880 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MUP0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 320 0 0 {name=l30 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1280 350 0 1 {name=l31 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1280 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {weak keeper} 1300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=CBP1 model=cap_cmim w=5.23u l=5.23u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 350 0 1 {name=l34 sig_type=std_logic lab=SP1}
T {period weight 2.1} 1720 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=MSP1 l=0.45u w=20.9u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l35 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 2080 320 0 0 {name=l36 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 2120 350 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 320 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {0.5 um per fF for Q near 10} 2140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MUP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l40 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 20 670 0 1 {name=l41 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 20 640 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {weak keeper} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 640 0 0 {name=CBP2 model=cap_cmim w=7.46u l=7.46u m=1 spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l43 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 670 0 1 {name=l44 sig_type=std_logic lab=SP2}
T {period weight 4.4} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=MSP2 l=0.45u w=42.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l45 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 820 640 0 0 {name=l46 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 860 670 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 640 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {0.5 um per fF for Q near 10} 880 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MUP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 640 0 0 {name=l50 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1280 670 0 1 {name=l51 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1280 640 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {weak keeper} 1300 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 640 0 0 {name=RLN w=2u l=7.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 610 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 670 0 1 {name=l54 sig_type=std_logic lab=OUTN}
T {1 kohm fixed share} 1720 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 640 0 0 {name=MLN l=0.5u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l56 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 2120 670 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2120 640 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {W/L 50, 0.6 to 1.3 mS} 2140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CFN model=cap_cmim w=6.55u l=6.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 990 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {centres band 7, trim after extraction} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 960 0 0 {name=CBN0 model=cap_cmim w=3.69u l=3.69u m=1 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 990 0 1 {name=l62 sig_type=std_logic lab=SN0}
T {period weight 1} 460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 960 0 0 {name=MSN0 l=0.45u w=10.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l63 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 820 960 0 0 {name=l64 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 860 990 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 960 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {0.5 um per fF for Q near 10} 880 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=MUN0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 960 0 0 {name=l68 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1280 990 0 1 {name=l69 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 1280 960 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {weak keeper} 1300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 960 0 0 {name=CBN1 model=cap_cmim w=5.23u l=5.23u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 930 0 1 {name=l71 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1680 990 0 1 {name=l72 sig_type=std_logic lab=SN1}
T {period weight 2.1} 1720 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 960 0 0 {name=MSN1 l=0.45u w=20.9u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l73 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 2080 960 0 0 {name=l74 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 2120 990 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 960 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {0.5 um per fF for Q near 10} 2140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MUN1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l78 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 20 1310 0 1 {name=l79 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 20 1280 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {weak keeper} 40 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1280 0 0 {name=CBN2 model=cap_cmim w=7.46u l=7.46u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l81 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1310 0 1 {name=l82 sig_type=std_logic lab=SN2}
T {period weight 4.4} 460 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=MSN2 l=0.45u w=42.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l83 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 820 1280 0 0 {name=l84 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 860 1310 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1280 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {0.5 um per fF for Q near 10} 880 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=MUN2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1280 0 0 {name=l88 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1280 1310 0 1 {name=l89 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1280 1280 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {weak keeper} 1300 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1280 0 0 {name=MIP0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1280 0 0 {name=l92 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1700 1310 0 1 {name=l93 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1700 1280 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {static bit inverter} 1720 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1280 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l95 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 2080 1280 0 0 {name=l96 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2120 1310 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1280 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {static bit inverter} 2140 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MIP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l100 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 1630 0 1 {name=l101 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 20 1600 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {static bit inverter} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l103 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 400 1600 0 0 {name=l104 sig_type=std_logic lab=B1}
C {lab_pin.sym} 440 1630 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1600 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {static bit inverter} 460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MIP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l108 sig_type=std_logic lab=B2}
C {lab_pin.sym} 860 1630 0 1 {name=l109 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 860 1600 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {static bit inverter} 880 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l111 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1240 1600 0 0 {name=l112 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1280 1630 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1600 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {static bit inverter} 1300 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1600 0 0 {name=CWOUTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 1 {name=l115 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 1630 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {local route} 1720 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=CWOUTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l117 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2100 1630 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {local route} 2140 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=CWTAIL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1890 0 1 {name=l119 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 0 1950 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {local route} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1920 0 0 {name=CWET model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 1890 0 1 {name=l121 sig_type=std_logic lab=ET}
C {lab_pin.sym} 420 1950 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {local route} 460 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1920 0 0 {name=CWEN0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 1890 0 1 {name=l123 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 840 1950 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {local route} 880 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1920 0 0 {name=CWEN1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l125 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1260 1950 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {local route} 1300 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1920 0 0 {name=CWEN2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 1890 0 1 {name=l127 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1680 1950 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {local route} 1720 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1920 0 0 {name=CWSP0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1890 0 1 {name=l129 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 2100 1950 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {local route} 2140 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=CWSP1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2210 0 1 {name=l131 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 0 2270 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {local route} 40 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2240 0 0 {name=CWSP2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 2210 0 1 {name=l133 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 420 2270 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {local route} 460 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2240 0 0 {name=CWSN0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 2210 0 1 {name=l135 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 840 2270 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {local route} 880 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2240 0 0 {name=CWSN1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 2210 0 1 {name=l137 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1260 2270 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {local route} 1300 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2240 0 0 {name=CWSN2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 2210 0 1 {name=l139 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1680 2270 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {local route} 1720 2280 0 0 0.2 0.2 {}
