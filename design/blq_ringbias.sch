v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=IB}
C {opin.sym} -200 -270 0 0 {name=p2 lab=VBT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIB w=0.5u l=12.35u model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=IB}
T {40 kohm, IB 0.4 V below VDD} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RY w=0.5u l=7.35u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=Y}
T {RIB/5 gives 50 uA} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 0 0 0 {name=l6 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 860 30 0 1 {name=l7 sig_type=std_logic lab=ER}
C {lab_pin.sym} 860 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail mirror input} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RER w=0.5u l=14.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 sig_type=std_logic lab=ER}
C {lab_pin.sym} 1260 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {same drop as the tails} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MA1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l11 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1660 0 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 30 0 1 {name=l13 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1700 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {W/L 4 for low offset} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MA2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 sig_type=std_logic lab=O}
C {lab_pin.sym} 2080 0 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2120 30 0 1 {name=l17 sig_type=std_logic lab=CS}
C {lab_pin.sym} 2120 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {W/L 4 for low offset} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RCS w=0.5u l=23.75u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l19 sig_type=std_logic lab=CS}
C {lab_pin.sym} 0 350 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {resistor tail starts itself} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 320 0 0 {name=l22 sig_type=std_logic lab=DA}
C {lab_pin.sym} 440 350 0 1 {name=l23 sig_type=std_logic lab=DA}
C {lab_pin.sym} 440 320 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {W/L 4 load} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l26 sig_type=std_logic lab=DA}
C {lab_pin.sym} 860 350 0 1 {name=l27 sig_type=std_logic lab=O}
C {lab_pin.sym} 860 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {W/L 4 load} 880 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 320 0 0 {name=CO model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l29 sig_type=std_logic lab=O}
C {lab_pin.sym} 1260 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {1 pF dominant pole} 1300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 320 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 290 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 320 0 0 {name=l32 sig_type=std_logic lab=O}
C {lab_pin.sym} 1700 350 0 1 {name=l33 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1700 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {base current helper} 1720 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=RVBT w=0.5u l=22.77u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2100 290 0 1 {name=l35 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2100 350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {helper bias, 24 uA} 2140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CWIB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 670 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {local route} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 640 0 0 {name=CWY model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l39 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 670 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {local route} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 640 0 0 {name=CWER model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l41 sig_type=std_logic lab=ER}
C {lab_pin.sym} 840 670 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {local route} 880 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=CWDA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l43 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1260 670 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {local route} 1300 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=CWCS model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l45 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1680 670 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {local route} 1720 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 640 0 0 {name=CWO model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l47 sig_type=std_logic lab=O}
C {lab_pin.sym} 2100 670 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {local route} 2140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CWVBT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l49 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 0 990 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {local route} 40 1000 0 0 0.2 0.2 {}
