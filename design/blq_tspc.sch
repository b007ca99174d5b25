v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flop A, mode gate: a next = not((mode or a) and b)} 0 -760 0 0 0.3 0.3 {}
T {stage 1, OAI21} 80 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -440 0 0 {name=M2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -440 2 0 {name=l1 sig_type=std_logic lab=VDD}
T {series pair, 2x} 140 -432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -340 0 0 {name=M3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -340 2 0 {name=l2 sig_type=std_logic lab=VDD}
T {series pair, 2x} 140 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -380 0 0 {name=M1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -380 2 0 {name=l3 sig_type=std_logic lab=VDD}
T {single pull-up} 260 -372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -240 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {clock next to node} 140 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=M5 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -120 2 0 {name=l5 sig_type=std_logic lab=VSS}
T {two-high stack, 2x} 140 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=M6 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -120 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {two-high stack, 2x} 260 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=M7 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -40 2 0 {name=l7 sig_type=std_logic lab=VSS}
T {b at the bottom} 140 -32 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -360 0 0 {name=CM1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -260 0 0 {name=CM2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {10 fF} 320 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 -70 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -240 0 0 {name=l11 sig_type=std_logic lab=CLK}
T {stage 2, precharged} 440 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -420 0 0 {name=M8 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -420 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {light precharge} 500 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -200 2 0 {name=l13 sig_type=std_logic lab=VSS}
T {fast evaluate} 500 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {fast evaluate} 500 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MC1 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -150 2 0 {name=l15 sig_type=std_logic lab=VDD}
T {foot within 60 mV of ground} 600 -142 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -180 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -120 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -420 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -100 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -290 0 0 {name=MC10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -290 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -320 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -260 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {stage 3, output latch} 700 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -420 0 0 {name=M11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -420 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {output pull-up} 760 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -200 0 0 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -200 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {output pull-down} 760 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -100 0 0 {name=M12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -100 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {clock at the foot} 760 -92 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -100 0 0 {name=l27 sig_type=std_logic lab=CLK}
T {complement of a} 940 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -420 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -420 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {drives one stage} 1020 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -200 2 0 {name=l29 sig_type=std_logic lab=VSS}
T {drives one stage} 1020 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -280 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {three gates} 900 -288 0 0 0.2 0.2 {}
T {flop B: b next = a} 1100 -760 0 0 0.3 0.3 {}
T {stage 1, inverter} 1160 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -420 0 0 {name=M16 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -420 2 0 {name=l31 sig_type=std_logic lab=VDD}
T {stage 1 pull-up} 1240 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=M17 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -320 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {clock next to node} 1240 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M18 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -200 2 0 {name=l33 sig_type=std_logic lab=VSS}
T {single pull-down} 1240 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -340 0 0 {name=CM3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -310 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 -240 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1060 -210 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {to flop B} 1080 -248 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -320 0 0 {name=l36 sig_type=std_logic lab=CLK}
C {sg13g2_pr/cap_cpara.sym} 1280 -120 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 -90 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {stage 2, precharged} 1400 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -420 0 0 {name=M19 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -420 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {light precharge} 1480 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -200 0 0 {name=M20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -200 2 0 {name=l39 sig_type=std_logic lab=VSS}
T {fast evaluate} 1480 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -100 0 0 {name=M21 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -100 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {fast evaluate} 1480 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -150 0 0 {name=MC2 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -150 2 0 {name=l41 sig_type=std_logic lab=VDD}
T {foot within 60 mV of ground} 1580 -142 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -180 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -120 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -420 0 0 {name=l44 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 -100 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -290 0 0 {name=MC9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {gate capacitor, b_y under VDD + 0.1 V} 1540 -250 0 0 0.2 0.2 {}
T {gate capacitor} 580 -250 0 0 0.2 0.2 {}
T {gate capacitor} 2580 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -320 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -260 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 -300 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {stage 3, output latch} 1680 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -420 0 0 {name=M22 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -420 2 0 {name=l50 sig_type=std_logic lab=VDD}
T {output pull-up} 1740 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=M24 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -200 2 0 {name=l51 sig_type=std_logic lab=VSS}
T {output pull-down} 1740 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M23 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -100 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {clock at the foot} 1740 -92 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -100 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {sg13g2_pr/cap_cpara.sym} 1880 -280 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 -250 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {to flop A} 1900 -288 0 0 0.2 0.2 {}
T {flop PULSE, counter clock: pulse next = not(a or pulse)} 2000 -760 0 0 0.3 0.3 {}
T {stage 1, NOR2} 2060 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -440 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -440 2 0 {name=l55 sig_type=std_logic lab=VDD}
T {three-high stack} 2140 -432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -340 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -340 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {three-high stack} 2140 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -240 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -240 2 0 {name=l57 sig_type=std_logic lab=VDD}
T {three-high stack} 2140 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -120 0 0 {name=M28 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -120 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {single pull-down} 2140 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -120 0 0 {name=M29 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -120 2 0 {name=l59 sig_type=std_logic lab=VSS}
T {single pull-down} 2280 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 -360 0 0 {name=CM4 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -330 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2320 -260 0 0 {name=CM5 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {10 fF} 2340 -252 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 -240 0 0 {name=l62 sig_type=std_logic lab=CLK}
T {stage 2, precharged} 2420 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -420 0 0 {name=M30 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -420 2 0 {name=l63 sig_type=std_logic lab=VDD}
T {light precharge} 2500 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -200 0 0 {name=M31 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -200 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {fast evaluate} 2500 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -100 0 0 {name=M32 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -100 2 0 {name=l65 sig_type=std_logic lab=VSS}
T {fast evaluate} 2500 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -150 0 0 {name=MC3 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -150 2 0 {name=l66 sig_type=std_logic lab=VDD}
T {foot within 60 mV of ground} 2600 -142 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 -180 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -120 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2400 -100 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 -70 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 -420 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2440 -100 0 0 {name=l71 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -290 0 0 {name=MC11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -290 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 -320 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 -260 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -300 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2600 -270 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {stage 3, output latch} 2700 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -420 0 0 {name=M33 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -420 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {output pull-up} 2760 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -200 0 0 {name=M35 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -200 2 0 {name=l77 sig_type=std_logic lab=VSS}
T {output pull-down} 2760 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -100 0 0 {name=M34 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -100 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {clock at the foot} 2760 -92 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -100 0 0 {name=l79 sig_type=std_logic lab=CLK}
C {sg13g2_pr/cap_cpara.sym} 3020 -280 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3020 -250 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {counter clock} 3040 -288 0 0 0.2 0.2 {}
T {A clock or data edge coupled a bare stack node 0.1 to 0.4 V past a rail for the rest of the clock phase,} 1100 200 0 0 0.25 0.25 {}
T {so a slow or stopped input held more than 1.32 V across a thin-oxide device. The stage 2 feet only go low} 1100 230 0 0 0.25 0.25 {}
T {and carry PMOS gate capacitors, the stage 2 outputs only go high and carry NMOS ones, and the series nodes of} 1100 260 0 0 0.25 0.25 {}
T {the pull-up stacks go either way and carry MIM capacitors. The output latches keep bare feet, because} 1100 290 0 0 0.25 0.25 {}
T {a capacitor there shares its charge with a held high output when the stage 2 node precharges.} 1100 320 0 0 0.25 0.25 {}
T {b sits at the bottom of the stack so that a rising a_x does not} 60 120 0 0 0.25 0.25 {}
T {lift the floating high b above the supply through the channel.} 60 150 0 0 0.25 0.25 {}
T {The 9T output dips when it holds a high level across a clock edge.} 2400 120 0 0 0.25 0.25 {}
T {PULSE is high for one input cycle in every prescaler cycle, so it never} 2400 150 0 0 0.25 0.25 {}
T {holds high and gives the kit flops a clean clock.} 2400 180 0 0 0.25 0.25 {}
T {Johnson counter and mode select} 300 640 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 900 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {counter bit 0, no reset} 340 960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 900 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {counter bit 1, drives OUT} 840 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 310 920 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 920 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 620 1000 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 880 2 0 {name=l84 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 1080 930 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 960 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1150 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 1180 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_mux4_1.sym} 1500 900 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {mode for this slot} 1460 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 960 0 0 {name=l87 sig_type=std_logic lab=S2}
C {sg13g2_pr/cap_cpara.sym} 1660 930 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1660 960 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {mode settles one kit clock-to-output after the PULSE edge, which is also the decision edge} 300 1260 0 0 0.25 0.25 {}
T {of flop A, so it has three input cycles before the next decision.} 300 1290 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1000 1350 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 1310 0 0 {name=l89 sig_type=std_logic lab=S0}
C {lab_pin.sym} 940 1350 0 0 {name=l90 sig_type=std_logic lab=S1}
C {lab_pin.sym} 940 1390 0 0 {name=l91 sig_type=std_logic lab=S2}
T {n_sel above 0} 960 1410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1000 1500 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 1480 0 0 {name=l92 sig_type=std_logic lab=S1}
C {lab_pin.sym} 940 1520 0 0 {name=l93 sig_type=std_logic lab=S2}
T {n_sel above 1} 960 1540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1000 1650 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 920 1610 0 0 {name=l94 sig_type=std_logic lab=S1}
C {lab_pin.sym} 920 1650 0 0 {name=l95 sig_type=std_logic lab=S0}
C {lab_pin.sym} 920 1690 0 0 {name=l96 sig_type=std_logic lab=S2}
T {n_sel above 2} 960 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 1410 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 1440 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 1560 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 1590 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 1710 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 1740 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=S0}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=S1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=S2}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
T {TSPC divide by 12 to 16} -400 -840 0 0 0.4 0.4 {}
T {prescaler divides by 3 with mode low, by 4 with mode high} -400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 460 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -300 490 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 430 0 0 {name=l101 sig_type=std_logic lab=S0}
C {sg13g2_pr/cap_cpara.sym} -200 460 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -200 490 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 430 0 0 {name=l103 sig_type=std_logic lab=S1}
C {sg13g2_pr/cap_cpara.sym} -100 460 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -100 490 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 430 0 0 {name=l105 sig_type=std_logic lab=S2}
C {sg13g2_pr/cap_cpara.sym} 0 460 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 430 0 0 {name=l107 sig_type=std_logic lab=CLK}
C {sg13g2_pr/cap_cpara.sym} 100 460 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 490 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 430 0 0 {name=l109 sig_type=std_logic lab=OUT}
T {port wire loads} -300 380 0 0 0.25 0.25 {}
C {lab_pin.sym} -120 -500 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 60 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 120 -470 120 -500 {}
N 120 -410 120 -390 {}
N 120 -390 120 -370 {}
N 120 -390 160 -390 {}
N 240 -410 240 -500 {}
N 120 -310 120 -290 {}
N 120 -290 120 -270 {}
N 240 -350 240 -290 {}
N 240 -290 120 -290 {}
N 240 -290 300 -290 {}
N 120 -210 120 -150 {}
N 120 -150 240 -150 {}
N 120 -90 120 -80 {}
N 120 -80 120 -70 {}
N 240 -90 240 -80 {}
N 240 -80 120 -80 {}
N 120 -10 120 60 {}
N 240 -150 300 -150 {}
N 300 -150 300 -130 {}
N 480 -450 480 -500 {}
N 480 -390 480 -360 {}
N 480 -360 480 -230 {}
N 480 -170 480 -150 {}
N 480 -150 480 -130 {}
N 480 -70 480 60 {}
N 480 -150 540 -150 {}
N 300 -150 340 -150 {}
N 340 -150 400 -150 {}
N 400 -150 400 -200 {}
N 400 -200 440 -200 {}
N 480 -360 500 -360 {}
N 500 -360 600 -360 {}
N 500 -360 500 -290 {}
N 600 -360 600 -330 {}
N 740 -450 740 -500 {}
N 740 -390 740 -360 {}
N 740 -360 740 -230 {}
N 740 -170 740 -150 {}
N 740 -150 740 -130 {}
N 740 -70 740 60 {}
N 600 -360 660 -360 {}
N 660 -420 660 -360 {}
N 660 -360 660 -200 {}
N 660 -420 700 -420 {}
N 660 -200 700 -200 {}
N 1000 -450 1000 -500 {}
N 1000 -390 1000 -300 {}
N 1000 -300 1000 -230 {}
N 1000 -170 1000 60 {}
N 740 -360 900 -360 {}
N 920 -420 920 -360 {}
N 920 -360 920 -200 {}
N 900 -360 920 -360 {}
N 920 -420 960 -420 {}
N 920 -200 960 -200 {}
N 900 -360 900 -330 {}
N 900 -330 880 -330 {}
N 880 -330 880 -310 {}
N 1220 -450 1220 -500 {}
N 1220 -390 1220 -370 {}
N 1220 -370 1220 -350 {}
N 1220 -370 1260 -370 {}
N 1220 -290 1220 -260 {}
N 1220 -260 1220 -230 {}
N 1220 -170 1220 60 {}
N 1000 -300 1060 -300 {}
N 1060 -300 1060 -270 {}
N 1060 -300 1120 -300 {}
N 1120 -420 1120 -300 {}
N 1120 -300 1120 -200 {}
N 1120 -420 1180 -420 {}
N 1120 -200 1180 -200 {}
N 1220 -260 1280 -260 {}
N 1460 -450 1460 -500 {}
N 1460 -390 1460 -360 {}
N 1460 -360 1460 -230 {}
N 1460 -170 1460 -150 {}
N 1460 -150 1460 -130 {}
N 1460 -70 1460 60 {}
N 1460 -150 1520 -150 {}
N 1280 -260 1330 -260 {}
N 1330 -260 1380 -260 {}
N 1380 -260 1380 -200 {}
N 1380 -200 1420 -200 {}
N 1280 -260 1280 -150 {}
N 1460 -360 1480 -360 {}
N 1480 -360 1580 -360 {}
N 1480 -360 1480 -290 {}
N 1580 -360 1580 -330 {}
N 1720 -450 1720 -500 {}
N 1720 -390 1720 -360 {}
N 1720 -360 1720 -230 {}
N 1720 -170 1720 -150 {}
N 1720 -150 1720 -130 {}
N 1720 -70 1720 60 {}
N 1580 -360 1640 -360 {}
N 1640 -420 1640 -360 {}
N 1640 -360 1640 -200 {}
N 1640 -420 1680 -420 {}
N 1640 -200 1680 -200 {}
N 1720 -360 1880 -360 {}
N 1880 -360 1880 -310 {}
N 2120 -470 2120 -500 {}
N 2120 -410 2120 -390 {}
N 2120 -390 2120 -370 {}
N 2120 -390 2160 -390 {}
N 2120 -310 2120 -290 {}
N 2120 -290 2120 -270 {}
N 2120 -290 2320 -290 {}
N 2120 -210 2120 -180 {}
N 2120 -180 2120 -150 {}
N 2120 -180 2260 -180 {}
N 2260 -180 2260 -150 {}
N 2120 -90 2120 60 {}
N 2260 -90 2260 60 {}
N 2480 -450 2480 -500 {}
N 2480 -390 2480 -360 {}
N 2480 -360 2480 -230 {}
N 2480 -170 2480 -150 {}
N 2480 -150 2480 -130 {}
N 2480 -70 2480 60 {}
N 2480 -150 2540 -150 {}
N 2260 -180 2330 -180 {}
N 2330 -180 2400 -180 {}
N 2400 -180 2400 -200 {}
N 2400 -200 2440 -200 {}
N 2400 -180 2400 -130 {}
N 2480 -360 2500 -360 {}
N 2500 -360 2600 -360 {}
N 2500 -360 2500 -290 {}
N 2600 -360 2600 -330 {}
N 2740 -450 2740 -500 {}
N 2740 -390 2740 -360 {}
N 2740 -360 2740 -230 {}
N 2740 -170 2740 -150 {}
N 2740 -150 2740 -130 {}
N 2740 -70 2740 60 {}
N 2600 -360 2660 -360 {}
N 2660 -420 2660 -360 {}
N 2660 -360 2660 -200 {}
N 2660 -420 2700 -420 {}
N 2660 -200 2700 -200 {}
N 2740 -360 2960 -360 {}
N 2960 -360 3020 -360 {}
N 3020 -360 3020 -310 {}
N 900 -360 900 -560 {}
N 80 -340 60 -340 {}
N 60 -340 60 -560 {}
N 200 -120 170 -120 {}
N 170 -120 170 -560 {}
N 2060 -440 2060 -560 {}
N 2060 -440 2080 -440 {}
N 2060 -440 2060 -120 {}
N 2060 -120 2080 -120 {}
N 60 -560 170 -560 {}
N 170 -560 900 -560 {}
N 900 -560 2060 -560 {}
N 1880 -360 1940 -360 {}
N 1940 -360 1940 -600 {}
N 200 -380 190 -380 {}
N 190 -380 190 -600 {}
N 80 -40 40 -40 {}
N 40 -40 40 -600 {}
N 40 -600 190 -600 {}
N 190 -600 1940 -600 {}
N 2080 -340 2040 -340 {}
N 2040 -340 2040 -640 {}
N 2220 -120 2200 -120 {}
N 2200 -120 2200 -640 {}
N 2960 -360 2960 -640 {}
N 2040 -640 2200 -640 {}
N 2200 -640 2960 -640 {}
N 2960 -360 2960 760 {}
N 280 760 780 760 {}
N 780 760 2960 760 {}
N 280 760 280 880 {}
N 280 880 310 880 {}
N 780 760 780 880 {}
N 780 880 810 880 {}
N 490 880 540 880 {}
N 540 880 540 960 {}
N 540 960 620 960 {}
N 620 960 760 960 {}
N 760 960 760 900 {}
N 760 900 810 900 {}
N 620 960 620 970 {}
N 990 900 1040 900 {}
N 1040 900 1040 1060 {}
N 1040 900 1080 900 {}
N 1040 1060 1440 1060 {}
N 1440 1060 1440 1030 {}
N 1440 1030 1460 1030 {}
N 1040 1060 250 1060 {}
N 250 1060 250 900 {}
N 250 900 310 900 {}
N 490 900 510 900 {}
N 510 900 510 1120 {}
N 510 1120 700 1120 {}
N 700 1120 1400 1120 {}
N 1400 1120 1400 1000 {}
N 1400 1000 1460 1000 {}
N 1540 900 1600 900 {}
N 1600 900 1600 1200 {}
N 1600 1200 20 1200 {}
N 20 1200 20 -120 {}
N 20 -120 20 -440 {}
N 20 -440 80 -440 {}
N 20 -120 80 -120 {}
N 1600 900 1660 900 {}
N 1060 1350 1180 1350 {}
N 1180 1350 1300 1350 {}
N 1300 1350 1300 840 {}
N 1300 840 1460 840 {}
N 1060 1500 1180 1500 {}
N 1180 1500 1320 1500 {}
N 1320 1500 1320 880 {}
N 1320 880 1460 880 {}
N 1080 1650 1180 1650 {}
N 1180 1650 1340 1650 {}
N 1340 1650 1340 920 {}
N 1340 920 1460 920 {}
N 1180 1350 1180 1380 {}
N 1180 1500 1180 1530 {}
N 1180 1650 1180 1680 {}
N -120 -500 120 -500 {}
N 120 -500 240 -500 {}
N 240 -500 480 -500 {}
N 480 -500 740 -500 {}
N 740 -500 1000 -500 {}
N 1000 -500 1220 -500 {}
N 1220 -500 1460 -500 {}
N 1460 -500 1720 -500 {}
N 1720 -500 2120 -500 {}
N 2120 -500 2480 -500 {}
N 2480 -500 2740 -500 {}
N -120 60 120 60 {}
N 120 60 480 60 {}
N 480 60 740 60 {}
N 740 60 1000 60 {}
N 1000 60 1220 60 {}
N 1220 60 1460 60 {}
N 1460 60 1720 60 {}
N 1720 60 2120 60 {}
N 2120 60 2260 60 {}
N 2260 60 2480 60 {}
N 2480 60 2740 60 {}
