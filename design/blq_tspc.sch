v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=S0}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=S1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=S2}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
T {TSPC divide by 12 to 16} -400 -700 0 0 0.4 0.4 {}
T {prescaler divides by 3 with mode low, by 4 with mode high} 0 -780 0 0 0.3 0.3 {}
T {flop A, mode gate} 0 -600 0 0 0.3 0.3 {}
T {OAI21 stage 1} 0 -560 0 0 0.25 0.25 {}
T {a next = not((mode or a) and b)} 0 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 -470 2 0 {name=l3 lab=a_branch}
C {lab_pin.sym} 20 -500 2 0 {name=l4 lab=VDD}
T {single pull-up} 60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=M2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -340 0 0 {name=l6 lab=mode}
C {lab_pin.sym} 20 -310 2 0 {name=l7 lab=a_series}
C {lab_pin.sym} 20 -340 2 0 {name=l8 lab=VDD}
T {series pair, 2x} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 2 0 {name=l9 lab=a_series}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 -150 2 0 {name=l11 lab=a_branch}
C {lab_pin.sym} 20 -180 2 0 {name=l12 lab=VDD}
T {series pair, 2x} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 2 0 {name=l13 lab=a_branch}
C {lab_pin.sym} -20 -20 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 20 10 2 0 {name=l15 lab=a_x}
C {lab_pin.sym} 20 -20 2 0 {name=l16 lab=VDD}
T {clock next to node} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M5 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 2 0 {name=l17 lab=a_x}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=mode}
C {lab_pin.sym} 20 170 2 0 {name=l19 lab=a_stack}
C {lab_pin.sym} 20 140 2 0 {name=l20 lab=VSS}
T {two-high stack, 2x} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l21 lab=a_x}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=a}
C {lab_pin.sym} 20 330 2 0 {name=l23 lab=a_stack}
C {lab_pin.sym} 20 300 2 0 {name=l24 lab=VSS}
T {two-high stack, 2x} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M7 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 2 0 {name=l25 lab=a_stack}
C {lab_pin.sym} -20 460 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 490 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 460 2 0 {name=l28 lab=VSS}
T {two-high stack, 2x} 60 470 0 0 0.2 0.2 {}
T {b sits at the bottom of the stack so that a rising a_x does not} -300 560 0 0 0.25 0.25 {}
T {lift the floating high b above the supply through the channel.} -300 590 0 0 0.25 0.25 {}
T {stage 2, precharged} 320 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -500 0 0 {name=M8 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -530 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} 300 -500 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 340 -470 2 0 {name=l31 lab=a_y}
C {lab_pin.sym} 340 -500 2 0 {name=l32 lab=VDD}
T {light precharge} 380 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -340 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -370 2 0 {name=l33 lab=a_y}
C {lab_pin.sym} 300 -340 0 0 {name=l34 lab=a_x}
C {lab_pin.sym} 340 -310 2 0 {name=l35 lab=a_evaluate}
C {lab_pin.sym} 340 -340 2 0 {name=l36 lab=VSS}
T {fast evaluate} 380 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -180 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -210 2 0 {name=l37 lab=a_evaluate}
C {lab_pin.sym} 300 -180 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 340 -150 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 340 -180 2 0 {name=l40 lab=VSS}
T {fast evaluate} 380 -170 0 0 0.2 0.2 {}
T {stage 3, output latch} 640 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -500 0 0 {name=M11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -530 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l42 lab=a_y}
C {lab_pin.sym} 660 -470 2 0 {name=l43 lab=a}
C {lab_pin.sym} 660 -500 2 0 {name=l44 lab=VDD}
T {output pull-up} 700 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -340 0 0 {name=M12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -370 2 0 {name=l45 lab=a}
C {lab_pin.sym} 620 -340 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 660 -310 2 0 {name=l47 lab=a_hold}
C {lab_pin.sym} 660 -340 2 0 {name=l48 lab=VSS}
T {clock next to output} 700 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -210 2 0 {name=l49 lab=a_hold}
C {lab_pin.sym} 620 -180 0 0 {name=l50 lab=a_y}
C {lab_pin.sym} 660 -150 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 660 -180 2 0 {name=l52 lab=VSS}
T {output pull-down} 700 -170 0 0 0.2 0.2 {}
T {complement of a} 960 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -500 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -530 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 940 -500 0 0 {name=l54 lab=a}
C {lab_pin.sym} 980 -470 2 0 {name=l55 lab=a_bar}
C {lab_pin.sym} 980 -500 2 0 {name=l56 lab=VDD}
T {drives one stage} 1020 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -340 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -370 2 0 {name=l57 lab=a_bar}
C {lab_pin.sym} 940 -340 0 0 {name=l58 lab=a}
C {lab_pin.sym} 980 -310 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 980 -340 2 0 {name=l60 lab=VSS}
T {drives one stage} 1020 -330 0 0 0.2 0.2 {}
T {flop B} 1400 -600 0 0 0.3 0.3 {}
T {inverter stage 1} 1400 -560 0 0 0.25 0.25 {}
T {b next = a} 1400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=M16 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1380 -500 0 0 {name=l62 lab=a_bar}
C {lab_pin.sym} 1420 -470 2 0 {name=l63 lab=b_series}
C {lab_pin.sym} 1420 -500 2 0 {name=l64 lab=VDD}
T {stage 1 pull-up} 1460 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=M17 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 2 0 {name=l65 lab=b_series}
C {lab_pin.sym} 1380 -340 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 1420 -310 2 0 {name=l67 lab=b_x}
C {lab_pin.sym} 1420 -340 2 0 {name=l68 lab=VDD}
T {clock next to node} 1460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=M18 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 2 0 {name=l69 lab=b_x}
C {lab_pin.sym} 1380 -180 0 0 {name=l70 lab=a_bar}
C {lab_pin.sym} 1420 -150 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 -180 2 0 {name=l72 lab=VSS}
T {single pull-down} 1460 -170 0 0 0.2 0.2 {}
T {stage 2, precharged} 1720 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -500 0 0 {name=M19 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -530 2 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1700 -500 0 0 {name=l74 lab=CLK}
C {lab_pin.sym} 1740 -470 2 0 {name=l75 lab=b_y}
C {lab_pin.sym} 1740 -500 2 0 {name=l76 lab=VDD}
T {light precharge} 1780 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -340 0 0 {name=M20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -370 2 0 {name=l77 lab=b_y}
C {lab_pin.sym} 1700 -340 0 0 {name=l78 lab=b_x}
C {lab_pin.sym} 1740 -310 2 0 {name=l79 lab=b_evaluate}
C {lab_pin.sym} 1740 -340 2 0 {name=l80 lab=VSS}
T {fast evaluate} 1780 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -180 0 0 {name=M21 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -210 2 0 {name=l81 lab=b_evaluate}
C {lab_pin.sym} 1700 -180 0 0 {name=l82 lab=CLK}
C {lab_pin.sym} 1740 -150 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1740 -180 2 0 {name=l84 lab=VSS}
T {fast evaluate} 1780 -170 0 0 0.2 0.2 {}
T {stage 3, output latch} 2040 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -500 0 0 {name=M22 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -530 2 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2020 -500 0 0 {name=l86 lab=b_y}
C {lab_pin.sym} 2060 -470 2 0 {name=l87 lab=b}
C {lab_pin.sym} 2060 -500 2 0 {name=l88 lab=VDD}
T {output pull-up} 2100 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -340 0 0 {name=M23 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -370 2 0 {name=l89 lab=b}
C {lab_pin.sym} 2020 -340 0 0 {name=l90 lab=CLK}
C {lab_pin.sym} 2060 -310 2 0 {name=l91 lab=b_hold}
C {lab_pin.sym} 2060 -340 2 0 {name=l92 lab=VSS}
T {clock next to output} 2100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -180 0 0 {name=M24 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -210 2 0 {name=l93 lab=b_hold}
C {lab_pin.sym} 2020 -180 0 0 {name=l94 lab=b_y}
C {lab_pin.sym} 2060 -150 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2060 -180 2 0 {name=l96 lab=VSS}
T {output pull-down} 2100 -170 0 0 0.2 0.2 {}
T {flop PULSE, counter clock} 2800 -600 0 0 0.3 0.3 {}
T {NOR2 stage 1} 2800 -560 0 0 0.25 0.25 {}
T {pulse next = not(a or pulse)} 2800 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -500 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -530 2 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2780 -500 0 0 {name=l98 lab=a}
C {lab_pin.sym} 2820 -470 2 0 {name=l99 lab=pulse_series}
C {lab_pin.sym} 2820 -500 2 0 {name=l100 lab=VDD}
T {three-high stack} 2860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -340 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 2 0 {name=l101 lab=pulse_series}
C {lab_pin.sym} 2780 -340 0 0 {name=l102 lab=pulse}
C {lab_pin.sym} 2820 -310 2 0 {name=l103 lab=pulse_branch}
C {lab_pin.sym} 2820 -340 2 0 {name=l104 lab=VDD}
T {three-high stack} 2860 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -210 2 0 {name=l105 lab=pulse_branch}
C {lab_pin.sym} 2780 -180 0 0 {name=l106 lab=CLK}
C {lab_pin.sym} 2820 -150 2 0 {name=l107 lab=pulse_x}
C {lab_pin.sym} 2820 -180 2 0 {name=l108 lab=VDD}
T {three-high stack} 2860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -20 0 0 {name=M28 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -50 2 0 {name=l109 lab=pulse_x}
C {lab_pin.sym} 2780 -20 0 0 {name=l110 lab=a}
C {lab_pin.sym} 2820 10 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2820 -20 2 0 {name=l112 lab=VSS}
T {single pull-down} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 140 0 0 {name=M29 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 110 2 0 {name=l113 lab=pulse_x}
C {lab_pin.sym} 2780 140 0 0 {name=l114 lab=pulse}
C {lab_pin.sym} 2820 170 2 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2820 140 2 0 {name=l116 lab=VSS}
T {single pull-down} 2860 150 0 0 0.2 0.2 {}
T {stage 2, precharged} 3120 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -500 0 0 {name=M30 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -530 2 0 {name=l117 lab=VDD}
C {lab_pin.sym} 3100 -500 0 0 {name=l118 lab=CLK}
C {lab_pin.sym} 3140 -470 2 0 {name=l119 lab=pulse_y}
C {lab_pin.sym} 3140 -500 2 0 {name=l120 lab=VDD}
T {light precharge} 3180 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -340 0 0 {name=M31 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -370 2 0 {name=l121 lab=pulse_y}
C {lab_pin.sym} 3100 -340 0 0 {name=l122 lab=pulse_x}
C {lab_pin.sym} 3140 -310 2 0 {name=l123 lab=pulse_evaluate}
C {lab_pin.sym} 3140 -340 2 0 {name=l124 lab=VSS}
T {fast evaluate} 3180 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -180 0 0 {name=M32 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -210 2 0 {name=l125 lab=pulse_evaluate}
C {lab_pin.sym} 3100 -180 0 0 {name=l126 lab=CLK}
C {lab_pin.sym} 3140 -150 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3140 -180 2 0 {name=l128 lab=VSS}
T {fast evaluate} 3180 -170 0 0 0.2 0.2 {}
T {stage 3, output latch} 3440 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -500 0 0 {name=M33 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 -530 2 0 {name=l129 lab=VDD}
C {lab_pin.sym} 3420 -500 0 0 {name=l130 lab=pulse_y}
C {lab_pin.sym} 3460 -470 2 0 {name=l131 lab=pulse}
C {lab_pin.sym} 3460 -500 2 0 {name=l132 lab=VDD}
T {output pull-up} 3500 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -340 0 0 {name=M34 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -370 2 0 {name=l133 lab=pulse}
C {lab_pin.sym} 3420 -340 0 0 {name=l134 lab=CLK}
C {lab_pin.sym} 3460 -310 2 0 {name=l135 lab=pulse_hold}
C {lab_pin.sym} 3460 -340 2 0 {name=l136 lab=VSS}
T {clock next to output} 3500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -180 0 0 {name=M35 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -210 2 0 {name=l137 lab=pulse_hold}
C {lab_pin.sym} 3420 -180 0 0 {name=l138 lab=pulse_y}
C {lab_pin.sym} 3460 -150 2 0 {name=l139 lab=VSS}
C {lab_pin.sym} 3460 -180 2 0 {name=l140 lab=VSS}
T {output pull-down} 3500 -170 0 0 0.2 0.2 {}
T {The 9T output dips when it holds a high level across a clock edge.} 2800 400 0 0 0.25 0.25 {}
T {PULSE is high for one input cycle in every prescaler cycle, so it never} 2800 430 0 0 0.25 0.25 {}
T {holds high and gives the kit flops a clean clock.} 2800 460 0 0 0.25 0.25 {}
T {Johnson counter and mode select} 0 900 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 980 0 0 {name=l141 lab=pulse}
C {lab_pin.sym} -90 1000 0 0 {name=l142 lab=out_bar}
C {lab_pin.sym} -90 1020 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 90 980 2 0 {name=l144 lab=phase}
C {lab_pin.sym} 90 1000 2 0 {name=l145 lab=phase_bar}
T {counter bit 0, no reset} -60 1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 1000 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 980 0 0 {name=l146 lab=pulse}
C {lab_pin.sym} 410 1000 0 0 {name=l147 lab=phase}
C {lab_pin.sym} 410 1020 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 590 980 2 0 {name=l149 lab=OUT}
C {lab_pin.sym} 590 1000 2 0 {name=l150 lab=out_bar}
T {counter bit 1, drives OUT} 440 1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux4_1.sym} 1000 1000 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 940 0 0 {name=l151 lab=slot0}
C {lab_pin.sym} 960 980 0 0 {name=l152 lab=slot1}
C {lab_pin.sym} 960 1020 0 0 {name=l153 lab=slot2}
C {lab_pin.sym} 960 1060 0 0 {name=l154 lab=S2}
C {lab_pin.sym} 960 1100 0 0 {name=l155 lab=phase_bar}
C {lab_pin.sym} 960 1130 0 0 {name=l156 lab=out_bar}
C {lab_pin.sym} 1040 1000 2 0 {name=l157 lab=mode}
T {mode for this slot} 940 1150 0 0 0.2 0.2 {}
T {mode settles one kit clock-to-output after the PULSE edge, which is also the} 0 1260 0 0 0.25 0.25 {}
T {decision edge of flop A, so it has three input cycles before the next decision.} 0 1290 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1500 1000 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1440 960 0 0 {name=l158 lab=S0}
C {lab_pin.sym} 1440 1000 0 0 {name=l159 lab=S1}
C {lab_pin.sym} 1440 1040 0 0 {name=l160 lab=S2}
C {lab_pin.sym} 1560 1000 2 0 {name=l161 lab=slot0}
T {n_sel above 0} 1440 1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1800 1000 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 980 0 0 {name=l162 lab=S1}
C {lab_pin.sym} 1740 1020 0 0 {name=l163 lab=S2}
C {lab_pin.sym} 1860 1000 2 0 {name=l164 lab=slot1}
T {n_sel above 1} 1740 1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 2100 1000 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2020 960 0 0 {name=l165 lab=S1}
C {lab_pin.sym} 2020 1000 0 0 {name=l166 lab=S0}
C {lab_pin.sym} 2020 1040 0 0 {name=l167 lab=S2}
C {lab_pin.sym} 2180 1000 2 0 {name=l168 lab=slot2}
T {n_sel above 2} 2040 1060 0 0 0.2 0.2 {}
T {wire loads} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1570 2 0 {name=l169 lab=a_x}
C {lab_pin.sym} 0 1630 2 0 {name=l170 lab=VSS}
T {local} 30 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1570 2 0 {name=l171 lab=a_y}
C {lab_pin.sym} 300 1630 2 0 {name=l172 lab=VSS}
T {local} 330 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1570 2 0 {name=l173 lab=b_x}
C {lab_pin.sym} 600 1630 2 0 {name=l174 lab=VSS}
T {local} 630 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1570 2 0 {name=l175 lab=b_y}
C {lab_pin.sym} 900 1630 2 0 {name=l176 lab=VSS}
T {local} 930 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1570 2 0 {name=l177 lab=pulse_x}
C {lab_pin.sym} 1200 1630 2 0 {name=l178 lab=VSS}
T {local} 1230 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1570 2 0 {name=l179 lab=pulse_y}
C {lab_pin.sym} 1500 1630 2 0 {name=l180 lab=VSS}
T {local} 1530 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1570 2 0 {name=l181 lab=a}
C {lab_pin.sym} 1800 1630 2 0 {name=l182 lab=VSS}
T {three gates} 1830 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1570 2 0 {name=l183 lab=a_bar}
C {lab_pin.sym} 2100 1630 2 0 {name=l184 lab=VSS}
T {to flop B} 2130 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1770 2 0 {name=l185 lab=b}
C {lab_pin.sym} 0 1830 2 0 {name=l186 lab=VSS}
T {to flop A} 30 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1770 2 0 {name=l187 lab=pulse}
C {lab_pin.sym} 300 1830 2 0 {name=l188 lab=VSS}
T {to counter} 330 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1770 2 0 {name=l189 lab=mode}
C {lab_pin.sym} 600 1830 2 0 {name=l190 lab=VSS}
T {to flop A} 630 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1770 2 0 {name=l191 lab=phase}
C {lab_pin.sym} 900 1830 2 0 {name=l192 lab=VSS}
T {counter} 930 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1770 2 0 {name=l193 lab=phase_bar}
C {lab_pin.sym} 1200 1830 2 0 {name=l194 lab=VSS}
T {counter} 1230 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1770 2 0 {name=l195 lab=out_bar}
C {lab_pin.sym} 1500 1830 2 0 {name=l196 lab=VSS}
T {counter} 1530 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1770 2 0 {name=l197 lab=slot0}
C {lab_pin.sym} 1800 1830 2 0 {name=l198 lab=VSS}
T {static} 1830 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1770 2 0 {name=l199 lab=slot1}
C {lab_pin.sym} 2100 1830 2 0 {name=l200 lab=VSS}
T {static} 2130 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1970 2 0 {name=l201 lab=slot2}
C {lab_pin.sym} 0 2030 2 0 {name=l202 lab=VSS}
T {static} 30 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2000 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1970 2 0 {name=l203 lab=S0}
C {lab_pin.sym} 300 2030 2 0 {name=l204 lab=VSS}
T {static} 330 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1970 2 0 {name=l205 lab=S1}
C {lab_pin.sym} 600 2030 2 0 {name=l206 lab=VSS}
T {static} 630 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2000 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1970 2 0 {name=l207 lab=S2}
C {lab_pin.sym} 900 2030 2 0 {name=l208 lab=VSS}
T {static} 930 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1970 2 0 {name=l209 lab=CLK}
C {lab_pin.sym} 1200 2030 2 0 {name=l210 lab=VSS}
T {clock spine} 1230 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1970 2 0 {name=l211 lab=OUT}
C {lab_pin.sym} 1500 2030 2 0 {name=l212 lab=VSS}
T {output} 1530 1990 0 0 0.2 0.2 {}
