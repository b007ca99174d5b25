v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -520 0 0 {name=p3 lab=UP}
C {opin.sym} -400 -480 0 0 {name=p4 lab=UPB}
C {opin.sym} -400 -440 0 0 {name=p5 lab=DN}
C {opin.sym} -400 -400 0 0 {name=p6 lab=DNB}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
T {tri-state NAND PFD, rising edges} -400 -700 0 0 0.3 0.3 {}
T {input inverters} -100 -640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -560 0 0 {name=xin_ref VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -560 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 40 -560 0 0 {name=l2 lab=ref_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -420 0 0 {name=xin_fb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -420 0 0 {name=l3 lab=FB}
C {lab_pin.sym} 40 -420 0 0 {name=l4 lab=fb_n}
T {UP latch} 150 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 250 -250 0 0 {name=xup_set VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 -270 0 0 {name=l5 lab=ref_n}
C {lab_pin.sym} 190 -230 0 0 {name=l6 lab=up_n}
C {lab_pin.sym} 310 -250 0 0 {name=l7 lab=up_set}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 -250 0 0 {name=xup_hold VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -270 0 0 {name=l8 lab=up_set}
C {lab_pin.sym} 440 -230 0 0 {name=l9 lab=up_clear}
C {lab_pin.sym} 560 -250 0 0 {name=l10 lab=up_hold}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 750 -250 0 0 {name=xup_clear VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 690 -270 0 0 {name=l11 lab=up_hold}
C {lab_pin.sym} 690 -230 0 0 {name=l12 lab=reset_late_n}
C {lab_pin.sym} 810 -250 0 0 {name=l13 lab=up_clear}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 -230 0 0 {name=xup_out VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -270 0 0 {name=l14 lab=up_set}
C {lab_pin.sym} 940 -230 0 0 {name=l15 lab=up_hold}
C {lab_pin.sym} 940 -190 0 0 {name=l16 lab=reset_late_n}
C {lab_pin.sym} 1060 -230 0 0 {name=l17 lab=up_n}
T {DN latch} 150 110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 250 200 0 0 {name=xdn_set VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 180 0 0 {name=l18 lab=fb_n}
C {lab_pin.sym} 190 220 0 0 {name=l19 lab=dn_n}
C {lab_pin.sym} 310 200 0 0 {name=l20 lab=dn_set}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 200 0 0 {name=xdn_hold VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 180 0 0 {name=l21 lab=dn_set}
C {lab_pin.sym} 440 220 0 0 {name=l22 lab=dn_clear}
C {lab_pin.sym} 560 200 0 0 {name=l23 lab=dn_hold}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 750 200 0 0 {name=xdn_clear VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 690 180 0 0 {name=l24 lab=dn_hold}
C {lab_pin.sym} 690 220 0 0 {name=l25 lab=reset_late_n}
C {lab_pin.sym} 810 200 0 0 {name=l26 lab=dn_clear}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 220 0 0 {name=xdn_out VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 180 0 0 {name=l27 lab=dn_set}
C {lab_pin.sym} 940 220 0 0 {name=l28 lab=dn_hold}
C {lab_pin.sym} 940 260 0 0 {name=l29 lab=reset_late_n}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=dn_n}
T {reset when both sides are set} 150 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 250 750 0 0 {name=xreset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 690 0 0 {name=l31 lab=up_set}
C {lab_pin.sym} 190 730 0 0 {name=l32 lab=up_hold}
C {lab_pin.sym} 190 770 0 0 {name=l33 lab=dn_set}
C {lab_pin.sym} 190 810 0 0 {name=l34 lab=dn_hold}
C {lab_pin.sym} 310 750 0 0 {name=l35 lab=reset_n}
T {reset delay} 450 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 750 0 0 {name=xdelay_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 750 0 0 {name=l36 lab=reset_n}
C {lab_pin.sym} 540 750 0 0 {name=l37 lab=reset}
T {low output resistance} 450 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 780 0 0 {name=Rdelay w=0.5u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 750 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 700 810 0 0 {name=l39 lab=reset_ramp}
T {8.4k, sets the minimum pulse} 720 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 780 0 0 {name=Mdelay l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 810 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 830 780 0 0 {name=l41 lab=reset_ramp}
C {lab_pin.sym} 870 750 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 870 780 0 0 {name=l43 lab=VDD}
T {gate capacitor, Cox tracks the corner} 890 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 750 0 0 {name=xdelay_sense VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 750 0 0 {name=l44 lab=reset_ramp}
C {lab_pin.sym} 1140 750 0 0 {name=l45 lab=reset_late_n}
T {UP pulse shrink, 4 stages} 150 910 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 1000 0 0 {name=xup_delay1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 1000 0 0 {name=l46 lab=up_n}
C {lab_pin.sym} 290 1000 0 0 {name=l47 lab=up_delay1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 410 1000 0 0 {name=xup_delay2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 370 1000 0 0 {name=l48 lab=up_delay1}
C {lab_pin.sym} 450 1000 0 0 {name=l49 lab=up_delay2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 570 1000 0 0 {name=xup_delay3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 530 1000 0 0 {name=l50 lab=up_delay2}
C {lab_pin.sym} 610 1000 0 0 {name=l51 lab=up_delay3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 730 1000 0 0 {name=xup_delay4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 690 1000 0 0 {name=l52 lab=up_delay3}
C {lab_pin.sym} 770 1000 0 0 {name=l53 lab=up_delay4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 940 1020 0 0 {name=xup_pulse VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 880 1000 0 0 {name=l54 lab=up_n}
C {lab_pin.sym} 880 1040 0 0 {name=l55 lab=up_delay4}
C {lab_pin.sym} 1000 1020 0 0 {name=l56 lab=up_pulse}
T {UP and UPB} 1190 910 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1290 940 0 0 {name=xup_buffer VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1250 940 0 0 {name=l57 lab=up_pulse}
C {lab_pin.sym} 1330 940 0 0 {name=l58 lab=up_pulse_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1490 940 0 0 {name=xup_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1450 940 0 0 {name=l59 lab=up_pulse_n}
C {lab_pin.sym} 1530 940 0 0 {name=l60 lab=UP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1080 0 0 {name=Mup_pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1050 0 0 {name=l61 lab=up_pass}
C {lab_pin.sym} 1220 1080 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1260 1110 0 0 {name=l63 lab=up_pulse}
C {lab_pin.sym} 1260 1080 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1080 0 0 {name=Mup_pass_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1110 0 0 {name=l65 lab=up_pulse}
C {lab_pin.sym} 1340 1080 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1380 1050 0 0 {name=l67 lab=up_pass}
C {lab_pin.sym} 1380 1080 0 0 {name=l68 lab=VDD}
T {delay match} 1400 1090 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1590 1080 0 0 {name=xup_drive_n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1550 1080 0 0 {name=l69 lab=up_pass}
C {lab_pin.sym} 1630 1080 0 0 {name=l70 lab=UPB}
T {DN pulse shrink, 4 stages} 150 1260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 1350 0 0 {name=xdn_delay1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 1350 0 0 {name=l71 lab=dn_n}
C {lab_pin.sym} 290 1350 0 0 {name=l72 lab=dn_delay1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 410 1350 0 0 {name=xdn_delay2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 370 1350 0 0 {name=l73 lab=dn_delay1}
C {lab_pin.sym} 450 1350 0 0 {name=l74 lab=dn_delay2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 570 1350 0 0 {name=xdn_delay3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 530 1350 0 0 {name=l75 lab=dn_delay2}
C {lab_pin.sym} 610 1350 0 0 {name=l76 lab=dn_delay3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 730 1350 0 0 {name=xdn_delay4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 690 1350 0 0 {name=l77 lab=dn_delay3}
C {lab_pin.sym} 770 1350 0 0 {name=l78 lab=dn_delay4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 940 1370 0 0 {name=xdn_pulse VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 880 1350 0 0 {name=l79 lab=dn_n}
C {lab_pin.sym} 880 1390 0 0 {name=l80 lab=dn_delay4}
C {lab_pin.sym} 1000 1370 0 0 {name=l81 lab=dn_pulse}
T {DN and DNB} 1190 1260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1290 1290 0 0 {name=xdn_buffer VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1250 1290 0 0 {name=l82 lab=dn_pulse}
C {lab_pin.sym} 1330 1290 0 0 {name=l83 lab=dn_pulse_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1490 1290 0 0 {name=xdn_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1450 1290 0 0 {name=l84 lab=dn_pulse_n}
C {lab_pin.sym} 1530 1290 0 0 {name=l85 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1430 0 0 {name=Mdn_pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1400 0 0 {name=l86 lab=dn_pass}
C {lab_pin.sym} 1220 1430 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1260 1460 0 0 {name=l88 lab=dn_pulse}
C {lab_pin.sym} 1260 1430 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1430 0 0 {name=Mdn_pass_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1460 0 0 {name=l90 lab=dn_pulse}
C {lab_pin.sym} 1340 1430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1380 1400 0 0 {name=l92 lab=dn_pass}
C {lab_pin.sym} 1380 1430 0 0 {name=l93 lab=VDD}
T {delay match} 1400 1440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1590 1430 0 0 {name=xdn_drive_n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1550 1430 0 0 {name=l94 lab=dn_pass}
C {lab_pin.sym} 1630 1430 0 0 {name=l95 lab=DNB}
T {wire loads, 2f local, 5f to the pump and the inputs} -400 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 1850 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 1820 0 0 {name=l96 lab=ref_n}
C {lab_pin.sym} -400 1880 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -310 1850 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -310 1820 0 0 {name=l98 lab=fb_n}
C {lab_pin.sym} -310 1880 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -220 1850 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -220 1820 0 0 {name=l100 lab=up_set}
C {lab_pin.sym} -220 1880 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -130 1850 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -130 1820 0 0 {name=l102 lab=up_hold}
C {lab_pin.sym} -130 1880 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -40 1850 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -40 1820 0 0 {name=l104 lab=up_clear}
C {lab_pin.sym} -40 1880 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 50 1850 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 50 1820 0 0 {name=l106 lab=up_n}
C {lab_pin.sym} 50 1880 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 1850 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 140 1820 0 0 {name=l108 lab=dn_set}
C {lab_pin.sym} 140 1880 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 230 1850 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 230 1820 0 0 {name=l110 lab=dn_hold}
C {lab_pin.sym} 230 1880 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1850 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1820 0 0 {name=l112 lab=dn_clear}
C {lab_pin.sym} 320 1880 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 410 1850 0 0 {name=Cw10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 410 1820 0 0 {name=l114 lab=dn_n}
C {lab_pin.sym} 410 1880 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1850 0 0 {name=Cw11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1820 0 0 {name=l116 lab=reset_n}
C {lab_pin.sym} 500 1880 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 590 1850 0 0 {name=Cw12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 590 1820 0 0 {name=l118 lab=reset}
C {lab_pin.sym} 590 1880 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1850 0 0 {name=Cw13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 1820 0 0 {name=l120 lab=reset_ramp}
C {lab_pin.sym} 680 1880 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 770 1850 0 0 {name=Cw14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 770 1820 0 0 {name=l122 lab=reset_late_n}
C {lab_pin.sym} 770 1880 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 1850 0 0 {name=Cw15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 1820 0 0 {name=l124 lab=up_delay1}
C {lab_pin.sym} 860 1880 0 0 {name=l125 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 1850 0 0 {name=Cw16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 950 1820 0 0 {name=l126 lab=up_delay2}
C {lab_pin.sym} 950 1880 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 1970 0 0 {name=Cw17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 1940 0 0 {name=l128 lab=up_delay3}
C {lab_pin.sym} -400 2000 0 0 {name=l129 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -310 1970 0 0 {name=Cw18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -310 1940 0 0 {name=l130 lab=up_delay4}
C {lab_pin.sym} -310 2000 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -220 1970 0 0 {name=Cw19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -220 1940 0 0 {name=l132 lab=up_pulse}
C {lab_pin.sym} -220 2000 0 0 {name=l133 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -130 1970 0 0 {name=Cw20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -130 1940 0 0 {name=l134 lab=up_pulse_n}
C {lab_pin.sym} -130 2000 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -40 1970 0 0 {name=Cw21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -40 1940 0 0 {name=l136 lab=up_pass}
C {lab_pin.sym} -40 2000 0 0 {name=l137 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 50 1970 0 0 {name=Cw22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 50 1940 0 0 {name=l138 lab=dn_delay1}
C {lab_pin.sym} 50 2000 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 1970 0 0 {name=Cw23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 140 1940 0 0 {name=l140 lab=dn_delay2}
C {lab_pin.sym} 140 2000 0 0 {name=l141 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 230 1970 0 0 {name=Cw24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 230 1940 0 0 {name=l142 lab=dn_delay3}
C {lab_pin.sym} 230 2000 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1970 0 0 {name=Cw25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1940 0 0 {name=l144 lab=dn_delay4}
C {lab_pin.sym} 320 2000 0 0 {name=l145 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 410 1970 0 0 {name=Cw26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 410 1940 0 0 {name=l146 lab=dn_pulse}
C {lab_pin.sym} 410 2000 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1970 0 0 {name=Cw27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1940 0 0 {name=l148 lab=dn_pulse_n}
C {lab_pin.sym} 500 2000 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 590 1970 0 0 {name=Cw28 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 590 1940 0 0 {name=l150 lab=dn_pass}
C {lab_pin.sym} 590 2000 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1970 0 0 {name=Cw29 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 1940 0 0 {name=l152 lab=REF}
C {lab_pin.sym} 680 2000 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 770 1970 0 0 {name=Cw30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 770 1940 0 0 {name=l154 lab=FB}
C {lab_pin.sym} 770 2000 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 1970 0 0 {name=Cw31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 860 1940 0 0 {name=l156 lab=UP}
C {lab_pin.sym} 860 2000 0 0 {name=l157 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 1970 0 0 {name=Cw32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 950 1940 0 0 {name=l158 lab=UPB}
C {lab_pin.sym} 950 2000 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 2090 0 0 {name=Cw33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -400 2060 0 0 {name=l160 lab=DN}
C {lab_pin.sym} -400 2120 0 0 {name=l161 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -310 2090 0 0 {name=Cw34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -310 2060 0 0 {name=l162 lab=DNB}
C {lab_pin.sym} -310 2120 0 0 {name=l163 lab=VSS}
