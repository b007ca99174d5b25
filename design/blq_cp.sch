v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-steering pump; both currents stay on and are steered, so switching moves the sources little} -300 -160 0 0 0.2 0.2 {}
T {band bits are not used yet: the band law f_c(band)/Kvco(band) is still to be drawn} -300 -130 0 0 0.2 0.2 {}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=UPB}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=DN}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=DNB}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=B0}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=B1}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=B2}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=EN}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=IB}
C {iopin.sym} -300 -80 0 0 {name=p10 lab=OUT}
C {iopin.sym} -300 -60 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PB l=1u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IB reference, 1 um for matching} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=PL0 l=1u w=25u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=VCN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {copies IB into the sink side} 230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PL1 l=1u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=VCN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=IEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {EN inverter} 630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=IEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RN w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=VCN}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=NG}
T {cascode bias drop} 1030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCN l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=NG}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=VSS}
T {self-cascoded reference} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MRN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=sn}
C {lab_pin.sym} 180 200 0 0 {name=l28 lab=NG}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=VSS}
T {sink reference, 1 um} 230 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MCC l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l31 lab=VCP}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=VCN}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=sc}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=VSS}
T {source reference leg} 430 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=sc}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=NG}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MRP l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 780 200 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=VDD}
T {source reference, 1 um} 830 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MCRP l=0.2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=PG}
C {lab_pin.sym} 980 200 0 0 {name=l44 lab=VCP}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RP w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 0 430 0 0 {name=l48 lab=VCP}
T {cascode bias drop} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=SRC l=1u w=56u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=sd}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VDD}
T {UP current, 7 units: 36 uA for Kvco near 1.7 GHz/V} 230 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=SWU l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l53 lab=yp}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=UPB}
C {lab_pin.sym} 420 370 0 0 {name=l55 lab=sd}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=VDD}
T {UP switch, small for injection} 430 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=CSP l=0.2u w=56u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=VCP}
C {lab_pin.sym} 620 370 0 0 {name=l59 lab=yp}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=VDD}
T {UP cascode holds output impedance} 630 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=SWUD l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l61 lab=ypd}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=UP}
C {lab_pin.sym} 820 370 0 0 {name=l63 lab=sd}
C {lab_pin.sym} 820 400 0 0 {name=l64 lab=VDD}
T {steers UP current to dummy} 830 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=CSPD l=0.2u w=56u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l65 lab=dmu}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=VCP}
C {lab_pin.sym} 1020 370 0 0 {name=l67 lab=ypd}
C {lab_pin.sym} 1020 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=DMU l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l69 lab=dmu}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=dmu}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l72 lab=VSS}
T {dummy load keeps source on} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=SNK l=1u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=nd}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=NG}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=VSS}
T {DN current, 7 units: 36 uA} 230 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=SWD l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=yn}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=DN}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=VSS}
T {DN switch, small for injection} 430 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=CSN l=0.2u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=VCN}
C {lab_pin.sym} 620 630 0 0 {name=l83 lab=yn}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=VSS}
T {DN cascode holds output impedance} 630 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=SWDD l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l85 lab=ynd}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=DNB}
C {lab_pin.sym} 820 630 0 0 {name=l87 lab=nd}
C {lab_pin.sym} 820 600 0 0 {name=l88 lab=VSS}
T {steers DN current to dummy} 830 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=CSND l=0.2u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l89 lab=dmd}
C {lab_pin.sym} 980 600 0 0 {name=l90 lab=VCN}
C {lab_pin.sym} 1020 630 0 0 {name=l91 lab=ynd}
C {lab_pin.sym} 1020 600 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=DMD l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l93 lab=dmd}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=dmd}
C {lab_pin.sym} 20 770 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=VDD}
T {dummy load keeps sink on} 30 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CVN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l97 lab=VCN}
C {lab_pin.sym} 200 830 0 0 {name=l98 lab=VSS}
T {cascode gate decoupling} 230 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CVP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 400 830 0 0 {name=l100 lab=VCP}
T {cascode gate decoupling} 430 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=ENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l101 lab=NG}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 620 830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l104 lab=VSS}
T {EN low: sink off} 630 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=ENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l105 lab=PG}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 820 770 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=VDD}
T {EN low: source off} 830 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l109 lab=OUT}
C {lab_pin.sym} 1000 830 0 0 {name=l110 lab=VSS}
T {output wire to filter} 1030 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l111 lab=sd}
C {lab_pin.sym} 0 1030 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l113 lab=nd}
C {lab_pin.sym} 200 1030 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l115 lab=VCN}
C {lab_pin.sym} 400 1030 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l117 lab=VCP}
C {lab_pin.sym} 600 1030 0 0 {name=l118 lab=VSS}
