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
C {sg13g2_pr/rppd.sym} 700 780 0 0 {name=Rdelay w=0.5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 750 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 700 810 0 0 {name=l39 lab=reset_ramp}
T {1.2k, a small trim, the gates set the pulse} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 780 0 0 {name=Mdelay l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 810 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 830 780 0 0 {name=l41 lab=reset_ramp}
C {lab_pin.sym} 870 750 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 870 780 0 0 {name=l43 lab=VDD}
T {gate capacitor, Cox tracks the corner} 890 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 750 0 0 {name=xdelay_sense VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 750 0 0 {name=l44 lab=reset_ramp}
C {lab_pin.sym} 1140 750 0 0 {name=l45 lab=reset_late_n}
T {UP and UPB drivers} 150 910 0 0 0.2 0.2 {}
C {lab_pin.sym} 210 1000 0 0 {name=lup1 lab=up_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 1000 0 0 {name=xup_pulse VDD=VDD VSS=VSS prefix=sg13g2_ }
N 290 1000 310 1000 {}
N 310 1000 350 1000 {}
N 350 1000 410 1000 {}
C {sg13g2_pr/cap_cpara.sym} 310 1030 0 0 {name=Cw15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 310 1060 0 0 {name=lup2 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 1000 0 0 {name=xup_buffer VDD=VDD VSS=VSS prefix=sg13g2_ }
N 490 1000 530 1000 {}
N 530 1000 690 1000 {}
C {sg13g2_pr/cap_cpara.sym} 530 1030 0 0 {name=Cw16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 530 1060 0 0 {name=lup3 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 730 1000 0 0 {name=xup_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
T {x2 for the pump gate} 700 950 0 0 0.2 0.2 {}
N 770 1000 860 1000 {}
C {lab_pin.sym} 860 1000 0 1 {name=lup4 lab=UP}
N 350 1000 350 1200 {}
N 350 1200 420 1200 {}
N 420 1200 620 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1170 0 0 {name=Mup_pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 0 {name=lup5 lab=VDD}
C {lab_pin.sym} 420 1170 0 1 {name=lup6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1170 0 0 {name=Mup_pass_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 0 {name=lup7 lab=VSS}
C {lab_pin.sym} 620 1170 0 1 {name=lup8 lab=VDD}
T {minimum, always on, matches the buffer delay} 380 1220 0 0 0.2 0.2 {}
N 420 1140 620 1140 {}
N 620 1140 690 1140 {}
N 690 1140 730 1140 {}
C {sg13g2_pr/cap_cpara.sym} 690 1170 0 0 {name=Cw17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 690 1200 0 0 {name=lup9 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 770 1140 0 0 {name=xup_drive_n VDD=VDD VSS=VSS prefix=sg13g2_ }
N 810 1140 860 1140 {}
C {lab_pin.sym} 860 1140 0 1 {name=lup10 lab=UPB}
T {DN and DNB drivers} 150 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 210 1450 0 0 {name=ldn1 lab=dn_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 1450 0 0 {name=xdn_pulse VDD=VDD VSS=VSS prefix=sg13g2_ }
N 290 1450 310 1450 {}
N 310 1450 350 1450 {}
N 350 1450 410 1450 {}
C {sg13g2_pr/cap_cpara.sym} 310 1480 0 0 {name=Cw18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 310 1510 0 0 {name=ldn2 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 1450 0 0 {name=xdn_buffer VDD=VDD VSS=VSS prefix=sg13g2_ }
N 490 1450 530 1450 {}
N 530 1450 690 1450 {}
C {sg13g2_pr/cap_cpara.sym} 530 1480 0 0 {name=Cw19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 530 1510 0 0 {name=ldn3 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 730 1450 0 0 {name=xdn_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
T {x2 for the pump gate} 700 1400 0 0 0.2 0.2 {}
N 770 1450 860 1450 {}
C {lab_pin.sym} 860 1450 0 1 {name=ldn4 lab=DN}
N 350 1450 350 1650 {}
N 350 1650 420 1650 {}
N 420 1650 620 1650 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1620 0 0 {name=Mdn_pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1620 0 0 {name=ldn5 lab=VDD}
C {lab_pin.sym} 420 1620 0 1 {name=ldn6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1620 0 0 {name=Mdn_pass_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1620 0 0 {name=ldn7 lab=VSS}
C {lab_pin.sym} 620 1620 0 1 {name=ldn8 lab=VDD}
T {minimum, always on, matches the buffer delay} 380 1670 0 0 0.2 0.2 {}
N 420 1590 620 1590 {}
N 620 1590 690 1590 {}
N 690 1590 730 1590 {}
C {sg13g2_pr/cap_cpara.sym} 690 1620 0 0 {name=Cw20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 690 1650 0 0 {name=ldn9 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 770 1590 0 0 {name=xdn_drive_n VDD=VDD VSS=VSS prefix=sg13g2_ }
N 810 1590 860 1590 {}
C {lab_pin.sym} 860 1590 0 1 {name=ldn10 lab=DNB}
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
