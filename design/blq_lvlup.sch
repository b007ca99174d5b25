v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD12}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD25}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD12}
T {input inverter at 1.2 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter at 1.2 V} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {wide, flips the latch at 1.14 V} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {wide, flips the latch at 1.14 V} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDD25}
T {long and narrow latch} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VDD25}
T {long and narrow latch} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MOP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=VDD25}
C {lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=VDD25}
T {output inverter} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=MON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 320 0 0 {name=l30 sig_type=std_logic lab=NA}
C {lab_pin.sym} 440 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {output inverter} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 320 0 0 {name=CWINB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l33 sig_type=std_logic lab=INB}
C {lab_pin.sym} 840 350 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {local route} 880 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 320 0 0 {name=CWNA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l35 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1260 350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {local route} 1300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 320 0 0 {name=CWNB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 290 0 1 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1680 350 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {local route} 1720 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 320 0 0 {name=CWOUT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 290 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2100 350 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {local route} 2140 360 0 0 0.2 0.2 {}
