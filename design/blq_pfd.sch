v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tri-state NAND detector; the RC in the reset path holds the shortest UP and DN pulse at 150 to 250 ps} -300 -130 0 0 0.2 0.2 {}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=REF}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=FB}
C {opin.sym} -300 -140 0 0 {name=p3 lab=UP}
C {opin.sym} -300 -120 0 0 {name=p4 lab=UPB}
C {opin.sym} -300 -100 0 0 {name=p5 lab=DN}
C {opin.sym} -300 -80 0 0 {name=p6 lab=DNB}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p8 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xir VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=ri}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=REF}
T {input buffer} 30 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=xif VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 0 0 0 {name=l3 lab=fi}
C {lab_pin.sym} 160 0 0 0 {name=l4 lab=FB}
T {input buffer} 230 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 0 0 0 {name=xu2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 340 -20 0 0 {name=l6 lab=ri}
C {lab_pin.sym} 340 20 0 0 {name=l7 lab=ub}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 0 0 0 {name=xu6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=n6}
C {lab_pin.sym} 540 -20 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 540 20 0 0 {name=l10 lab=n7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 0 0 0 {name=xu7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l11 lab=n7}
C {lab_pin.sym} 740 -20 0 0 {name=l12 lab=n6}
C {lab_pin.sym} 740 20 0 0 {name=l13 lab=rd}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 0 0 0 {name=xu5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ub}
C {lab_pin.sym} 940 -40 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=n6}
C {lab_pin.sym} 940 40 0 0 {name=l17 lab=rd}
T {REF state, reset by rd} 1030 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 200 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 200 0 0 {name=l18 lab=d2}
C {lab_pin.sym} -60 180 0 0 {name=l19 lab=fi}
C {lab_pin.sym} -60 220 0 0 {name=l20 lab=db}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 200 0 0 {name=xd6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 200 0 0 {name=l21 lab=d6}
C {lab_pin.sym} 140 180 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 140 220 0 0 {name=l23 lab=d7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 200 0 0 {name=xd7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 200 0 0 {name=l24 lab=d7}
C {lab_pin.sym} 340 180 0 0 {name=l25 lab=d6}
C {lab_pin.sym} 340 220 0 0 {name=l26 lab=rd}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 600 200 0 0 {name=xd5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 200 0 0 {name=l27 lab=db}
C {lab_pin.sym} 540 160 0 0 {name=l28 lab=d2}
C {lab_pin.sym} 540 200 0 0 {name=l29 lab=d6}
C {lab_pin.sym} 540 240 0 0 {name=l30 lab=rd}
T {FB state, reset by rd} 630 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 800 200 0 0 {name=xrs VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 200 0 0 {name=l31 lab=rs}
C {lab_pin.sym} 740 140 0 0 {name=l32 lab=n2}
C {lab_pin.sym} 740 180 0 0 {name=l33 lab=n6}
C {lab_pin.sym} 740 220 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 740 260 0 0 {name=l35 lab=d6}
T {both set: start reset} 830 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 200 0 0 {name=xdi VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 200 0 0 {name=l36 lab=rsb}
C {lab_pin.sym} 960 200 0 0 {name=l37 lab=rs}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R w=0.5u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l38 lab=rsb}
C {lab_pin.sym} 0 430 0 0 {name=l39 lab=rc}
T {reset delay R, about 40 ps} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=C l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l41 lab=rc}
C {lab_pin.sym} 220 370 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l43 lab=VDD}
T {reset delay C, PMOS gate} 230 440 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 400 0 0 {name=xdo VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 400 0 0 {name=l44 lab=rd}
C {lab_pin.sym} 360 400 0 0 {name=l45 lab=rc}
T {delayed reset} 430 440 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 400 0 0 {name=xus0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 400 0 0 {name=l46 lab=us0}
C {lab_pin.sym} 560 400 0 0 {name=l47 lab=ub}
T {matches DN path} 630 440 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 400 0 0 {name=xus1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 400 0 0 {name=l48 lab=us1}
C {lab_pin.sym} 760 400 0 0 {name=l49 lab=us0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 400 0 0 {name=xus2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 400 0 0 {name=l50 lab=us2}
C {lab_pin.sym} 960 400 0 0 {name=l51 lab=us1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=xus3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 600 0 0 {name=l52 lab=us3}
C {lab_pin.sym} -40 600 0 0 {name=l53 lab=us2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 600 0 0 {name=xun VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 600 0 0 {name=l54 lab=upi}
C {lab_pin.sym} 140 580 0 0 {name=l55 lab=ub}
C {lab_pin.sym} 140 620 0 0 {name=l56 lab=us3}
T {pulse shaper} 230 640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 600 0 0 {name=xds0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 600 0 0 {name=l57 lab=ds0}
C {lab_pin.sym} 360 600 0 0 {name=l58 lab=db}
T {matches UP path} 430 640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 600 0 0 {name=xds1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 600 0 0 {name=l59 lab=ds1}
C {lab_pin.sym} 560 600 0 0 {name=l60 lab=ds0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 600 0 0 {name=xds2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 600 0 0 {name=l61 lab=ds2}
C {lab_pin.sym} 760 600 0 0 {name=l62 lab=ds1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 600 0 0 {name=xds3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 600 0 0 {name=l63 lab=ds3}
C {lab_pin.sym} 960 600 0 0 {name=l64 lab=ds2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 800 0 0 {name=xdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 800 0 0 {name=l65 lab=dpi}
C {lab_pin.sym} -60 780 0 0 {name=l66 lab=db}
C {lab_pin.sym} -60 820 0 0 {name=l67 lab=ds3}
T {pulse shaper} 30 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 800 0 0 {name=xou VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 800 0 0 {name=l68 lab=UPB}
C {lab_pin.sym} 160 800 0 0 {name=l69 lab=upi}
T {drives pump switch} 230 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 800 0 0 {name=xod VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 800 0 0 {name=l70 lab=DNB}
C {lab_pin.sym} 360 800 0 0 {name=l71 lab=dpi}
T {drives pump switch} 430 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 800 0 0 {name=xoub VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 800 0 0 {name=l72 lab=UP}
C {lab_pin.sym} 560 800 0 0 {name=l73 lab=UPB}
T {complement for pump} 630 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 800 0 0 {name=xodb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 800 0 0 {name=l74 lab=DN}
C {lab_pin.sym} 760 800 0 0 {name=l75 lab=DNB}
T {complement for pump} 830 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l76 lab=rd}
C {lab_pin.sym} 1000 830 0 0 {name=l77 lab=VSS}
T {reset line wire} 1030 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l78 lab=ub}
C {lab_pin.sym} 0 1030 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l80 lab=db}
C {lab_pin.sym} 200 1030 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l82 lab=rs}
C {lab_pin.sym} 400 1030 0 0 {name=l83 lab=VSS}
