v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide by 16} -300 -880 0 0 0.4 0.4 {}
T {two TSPC toggle flops at the input rate, two kit flops below 1 GHz} -300 -840 0 0 0.3 0.3 {}
T {stage 1, divide by 2} 40 -760 0 0 0.3 0.3 {}
T {data stage} 60 -700 0 0 0.25 0.25 {}
T {precharged} 300 -700 0 0 0.25 0.25 {}
T {output latch} 660 -700 0 0 0.25 0.25 {}
T {keeper} 900 -700 0 0 0.25 0.25 {}
T {buffer} 1080 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -420 2 0 {name=l1 sig_type=std_logic lab=VDD}
T {data pull-up, 2x for the stack} 130 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -320 2 0 {name=l2 sig_type=std_logic lab=VDD}
T {clock next to node} 130 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -60 2 0 {name=l3 sig_type=std_logic lab=VSS}
T {data pull-down, light load} 130 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -340 0 0 {name=CM1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -310 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {series node within rating} 280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -110 0 0 {name=CM11 model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
T {data node within rating} 280 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 -110 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 -80 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -420 0 0 {name=M4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -420 2 0 {name=l7 sig_type=std_logic lab=VDD}
T {light precharge} 370 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -140 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -140 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {fast evaluate} 370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -60 2 0 {name=l9 sig_type=std_logic lab=VSS}
T {fast evaluate} 370 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -100 0 0 {name=M7 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -130 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -100 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -70 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {gate capacitor, foot above -60 mV} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 -250 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 440 -220 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -420 2 0 {name=l14 sig_type=std_logic lab=VDD}
T {output pull-up} 730 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -140 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -140 2 0 {name=l15 sig_type=std_logic lab=VSS}
T {output pull-down} 730 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -60 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {clock at the foot} 730 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -250 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -220 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -420 0 0 {name=M11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -420 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {weak keeper, long} 970 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -60 0 0 {name=M12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -60 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {weak keeper, long} 970 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -420 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -420 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {drives stage 2 clock} 1150 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -60 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -60 2 0 {name=l21 sig_type=std_logic lab=VSS}
T {drives stage 2 clock} 1150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -210 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l23 sig_type=std_logic lab=CLK}
T {stage 2, divide by 2} 1380 -760 0 0 0.3 0.3 {}
T {data stage} 1400 -700 0 0 0.25 0.25 {}
T {precharged} 1640 -700 0 0 0.25 0.25 {}
T {output latch} 2000 -700 0 0 0.25 0.25 {}
T {keeper} 2240 -700 0 0 0.25 0.25 {}
T {buffer} 2420 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -420 0 0 {name=M15 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -420 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {half rate, 2x for the stack} 1470 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -320 0 0 {name=M16 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -320 2 0 {name=l25 sig_type=std_logic lab=VDD}
T {clock next to node} 1470 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -60 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -60 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {minimum, couples X least} 1470 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -340 0 0 {name=CM2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -310 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {series node within rating} 1620 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -110 0 0 {name=CM12 model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
T {data node within rating} 1620 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -80 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -110 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 -80 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -420 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -420 2 0 {name=l30 sig_type=std_logic lab=VDD}
T {light precharge} 1710 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -140 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -140 2 0 {name=l31 sig_type=std_logic lab=VSS}
T {half-rate evaluate} 1710 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -60 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -60 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {half-rate evaluate} 1710 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -100 0 0 {name=M21 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -130 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -100 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -70 2 0 {name=l35 sig_type=std_logic lab=VDD}
T {gate capacitor, foot above -60 mV} 1910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -220 0 0 {name=M22 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -250 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -220 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -190 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {gate capacitor, low level above -60 mV} 1910 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1780 -250 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1780 -220 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -420 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -420 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {output pull-up} 2070 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -140 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -140 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {output pull-down} 2070 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -60 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -60 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {clock at the foot} 2070 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -250 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2140 -220 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -420 0 0 {name=M26 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -420 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {weak keeper, long} 2310 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -60 0 0 {name=M27 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -60 2 0 {name=l45 sig_type=std_logic lab=VSS}
T {weak keeper, long} 2310 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -420 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -420 2 0 {name=l46 sig_type=std_logic lab=VDD}
T {drives one kit clock pin} 2490 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -60 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -60 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {drives one kit clock pin} 2490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2540 -210 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2540 -180 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2880 -240 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2790 -220 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {stage 3, kit flop, no reset} 2820 -180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3300 -240 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3210 -220 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {stage 4, kit flop, drives OUT} 3240 -180 0 0 0.2 0.2 {}
T {stages 3 and 4, divide by 4} 2730 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3080 -230 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3080 -200 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 -260 2 0 {name=l52 sig_type=std_logic lab=OUT}
T {Each TSPC output has a weak keeper, so that a stopped input cannot leave a stage clock at mid-level,} 100 160 0 0 0.25 0.25 {}
T {where a toggle flop with its own output on its input runs as a ring oscillator.} 100 190 0 0 0.25 0.25 {}
T {With the clock held, an edge coupled the feet and the data, series and precharged nodes of both stages} 100 240 0 0 0.25 0.25 {}
T {up to 0.2 V past a rail, which put more than 1.32 V across a device at ff_cold. The gate and MIM} 100 270 0 0 0.25 0.25 {}
T {capacitors keep them within 60 mV of the rails. Stage 1 relies on its input stopping low.} 100 300 0 0 0.25 0.25 {}
C {lab_pin.sym} -140 -500 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 40 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {ipin.sym} -460 -520 0 0 {name=p1 lab=CLK}
C {opin.sym} -460 -480 0 0 {name=p2 lab=OUT}
C {iopin.sym} -460 -440 0 0 {name=p3 lab=VDD}
C {iopin.sym} -460 -400 0 0 {name=p4 lab=VSS}
T {port wire loads} -460 180 0 0 0.25 0.25 {}
C {lab_pin.sym} -420 230 0 0 {name=l55 sig_type=std_logic lab=CLK}
C {sg13g2_pr/cap_cpara.sym} -420 260 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -420 290 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 230 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cpara.sym} -320 260 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -320 290 0 0 {name=l58 sig_type=std_logic lab=VSS}
N 120 -500 120 -450 {}
N 120 -390 120 -370 {}
N 120 -370 120 -350 {}
N 120 -370 260 -370 {}
N 120 -290 120 -140 {}
N 120 -140 120 -90 {}
N 120 -30 120 40 {}
N 40 -560 40 -420 {}
N 40 -420 40 -60 {}
N 40 -420 80 -420 {}
N 40 -60 80 -60 {}
N 60 0 60 -320 {}
N 60 -320 80 -320 {}
N 120 -140 160 -140 {}
N 160 -140 260 -140 {}
N 260 -140 320 -140 {}
N 360 -500 360 -450 {}
N 360 -390 360 -280 {}
N 360 -280 360 -170 {}
N 360 -110 360 -100 {}
N 360 -100 360 -90 {}
N 360 -100 520 -100 {}
N 360 -30 360 40 {}
N 300 0 300 -60 {}
N 300 -60 300 -420 {}
N 300 -420 320 -420 {}
N 300 -60 320 -60 {}
N 360 -280 440 -280 {}
N 440 -280 660 -280 {}
N 720 -500 720 -450 {}
N 720 -390 720 -280 {}
N 720 -280 720 -170 {}
N 720 -110 720 -90 {}
N 720 -30 720 40 {}
N 660 -420 660 -280 {}
N 660 -280 660 -140 {}
N 660 -420 680 -420 {}
N 660 -140 680 -140 {}
N 680 0 680 -60 {}
N 720 -280 800 -280 {}
N 800 -280 960 -280 {}
N 960 -280 1080 -280 {}
N 960 -500 960 -450 {}
N 960 -390 960 -280 {}
N 960 -280 960 -90 {}
N 960 -30 960 40 {}
N 900 -420 900 -240 {}
N 900 -240 900 -60 {}
N 900 -420 920 -420 {}
N 900 -60 920 -60 {}
N 1140 -500 1140 -450 {}
N 1140 -390 1140 -240 {}
N 1140 -240 1140 -90 {}
N 1140 -30 1140 40 {}
N 1080 -560 1080 -420 {}
N 1080 -420 1080 -280 {}
N 1080 -280 1080 -60 {}
N 1080 -420 1100 -420 {}
N 1080 -60 1100 -60 {}
N 1080 -560 40 -560 {}
N 900 -240 1140 -240 {}
N 1140 -240 1200 -240 {}
N -40 0 60 0 {}
N 60 0 300 0 {}
N 300 0 680 0 {}
N 1200 -240 1300 -240 {}
N 1300 -240 1300 0 {}
N 1460 -500 1460 -450 {}
N 1460 -390 1460 -370 {}
N 1460 -370 1460 -350 {}
N 1460 -370 1600 -370 {}
N 1460 -290 1460 -140 {}
N 1460 -140 1460 -90 {}
N 1460 -30 1460 40 {}
N 1380 -560 1380 -420 {}
N 1380 -420 1380 -60 {}
N 1380 -420 1420 -420 {}
N 1380 -60 1420 -60 {}
N 1400 0 1400 -320 {}
N 1400 -320 1420 -320 {}
N 1460 -140 1500 -140 {}
N 1500 -140 1600 -140 {}
N 1600 -140 1660 -140 {}
N 1700 -500 1700 -450 {}
N 1700 -390 1700 -280 {}
N 1700 -280 1700 -170 {}
N 1700 -110 1700 -100 {}
N 1700 -100 1700 -90 {}
N 1700 -100 1860 -100 {}
N 1700 -30 1700 40 {}
N 1640 0 1640 -60 {}
N 1640 -60 1640 -420 {}
N 1640 -420 1660 -420 {}
N 1640 -60 1660 -60 {}
N 1700 -280 1780 -280 {}
N 1780 -280 1820 -280 {}
N 1820 -280 2000 -280 {}
N 1820 -280 1820 -220 {}
N 1820 -220 1860 -220 {}
N 2060 -500 2060 -450 {}
N 2060 -390 2060 -280 {}
N 2060 -280 2060 -170 {}
N 2060 -110 2060 -90 {}
N 2060 -30 2060 40 {}
N 2000 -420 2000 -280 {}
N 2000 -280 2000 -140 {}
N 2000 -420 2020 -420 {}
N 2000 -140 2020 -140 {}
N 2020 0 2020 -60 {}
N 2060 -280 2140 -280 {}
N 2140 -280 2300 -280 {}
N 2300 -280 2420 -280 {}
N 2300 -500 2300 -450 {}
N 2300 -390 2300 -280 {}
N 2300 -280 2300 -90 {}
N 2300 -30 2300 40 {}
N 2240 -420 2240 -240 {}
N 2240 -240 2240 -60 {}
N 2240 -420 2260 -420 {}
N 2240 -60 2260 -60 {}
N 2480 -500 2480 -450 {}
N 2480 -390 2480 -240 {}
N 2480 -240 2480 -90 {}
N 2480 -30 2480 40 {}
N 2420 -560 2420 -420 {}
N 2420 -420 2420 -280 {}
N 2420 -280 2420 -60 {}
N 2420 -420 2440 -420 {}
N 2420 -60 2440 -60 {}
N 2420 -560 1380 -560 {}
N 2240 -240 2480 -240 {}
N 2480 -240 2540 -240 {}
N 1300 0 1400 0 {}
N 1400 0 1640 0 {}
N 1640 0 2020 0 {}
N 2540 -240 2680 -240 {}
N 2680 -240 2680 -260 {}
N 2680 -260 2790 -260 {}
N 2970 -240 3000 -240 {}
N 3000 -240 3000 -140 {}
N 3000 -140 2730 -140 {}
N 2730 -140 2730 -240 {}
N 2730 -240 2790 -240 {}
N 3390 -240 3420 -240 {}
N 3420 -240 3420 -140 {}
N 3420 -140 3150 -140 {}
N 3150 -140 3150 -240 {}
N 3150 -240 3210 -240 {}
N 2970 -260 3080 -260 {}
N 3080 -260 3210 -260 {}
N 3390 -260 3500 -260 {}
N -140 -500 120 -500 {}
N 120 -500 360 -500 {}
N 360 -500 720 -500 {}
N 720 -500 960 -500 {}
N 960 -500 1140 -500 {}
N 1140 -500 1460 -500 {}
N 1460 -500 1700 -500 {}
N 1700 -500 2060 -500 {}
N 2060 -500 2300 -500 {}
N 2300 -500 2480 -500 {}
N -140 40 120 40 {}
N 120 40 360 40 {}
N 360 40 720 40 {}
N 720 40 960 40 {}
N 960 40 1140 40 {}
N 1140 40 1460 40 {}
N 1460 40 1700 40 {}
N 1700 40 2060 40 {}
N 2060 40 2300 40 {}
N 2300 40 2480 40 {}
