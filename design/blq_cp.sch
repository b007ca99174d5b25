v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -860 0 0 {name=p1 lab=UP}
C {ipin.sym} -990 -860 0 0 {name=p2 lab=UPB}
C {ipin.sym} -880 -860 0 0 {name=p3 lab=DN}
C {ipin.sym} -770 -860 0 0 {name=p4 lab=DNB}
C {ipin.sym} -660 -860 0 0 {name=p5 lab=B0}
C {ipin.sym} -550 -860 0 0 {name=p6 lab=B1}
C {ipin.sym} -440 -860 0 0 {name=p7 lab=B2}
C {ipin.sym} -330 -860 0 0 {name=p8 lab=EN}
C {iopin.sym} -220 -860 0 0 {name=p9 lab=IB}
C {iopin.sym} -110 -860 0 0 {name=p10 lab=OUT}
C {iopin.sym} 0 -860 0 0 {name=p11 lab=VDD}
C {iopin.sym} 110 -860 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} -1060 -700 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1060 700 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 -600 0 1 {name=PB l=1u w=51u ng=51 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 -600 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1080 -480 0 1 {name=l4 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -600 0 0 {name=PL l=1u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -600 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -600 0 0 {name=PL0 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -600 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -640 0 0 {name=GU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -640 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -540 0 0 {name=GP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -540 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -690 -590 0 1 {name=l9 sig_type=std_logic lab=B0}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -600 0 0 {name=PL1 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -600 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -640 0 0 {name=GU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -640 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -540 0 0 {name=GP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -540 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -450 -590 0 1 {name=l13 sig_type=std_logic lab=B1}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -600 0 0 {name=PL2 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -600 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -640 0 0 {name=GU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -640 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -540 0 0 {name=GP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -540 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -210 -590 0 1 {name=l17 sig_type=std_logic lab=B2}
C {sg13g2_pr/rppd.sym} 160 -300 0 0 {name=RN w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 380 0 0 {name=MCN l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 380 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 520 0 1 {name=MRN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 520 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 500 0 0 {name=CVN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MCP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 520 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 380 0 0 {name=MCC l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 380 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=MRP l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -600 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -460 0 0 {name=MCRP l=0.2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -460 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 440 -300 0 0 {name=RP w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 -140 0 0 {name=CVP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 20 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 70 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=SRC l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -600 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=CSP l=0.2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -460 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -280 0 0 {name=SWUD l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -280 0 1 {name=SWU l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 960 -300 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 -250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=SNK l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 600 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=CSN l=0.4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 460 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 280 0 0 {name=SWDD l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 280 0 1 {name=SWD l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 420 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 470 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l40 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 1180 60 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 110 0 0 {name=l41 sig_type=std_logic lab=VSS}
N -1060 -700 1880 -700 {lab=VDD}
N -1060 700 1880 700 {lab=VSS}
N -1000 -600 -1020 -600 {}
N -1000 -630 -1000 -700 {}
N -1000 -570 -1000 -480 {lab=IB}
N -960 -600 -960 -480 {}
N -1000 -480 -1080 -480 {}
N -1000 -480 -100 -480 {}
N -820 -600 -800 -600 {}
N -820 -630 -820 -700 {}
N -860 -600 -860 -480 {}
N -820 -570 -820 -440 {}
N -540 -600 -520 -600 {}
N -540 -630 -540 -700 {}
N -540 -570 -540 -440 {}
N -620 -640 -600 -640 {}
N -620 -540 -600 -540 {}
N -620 -670 -620 -700 {}
N -620 -610 -620 -570 {lab=g0}
N -620 -600 -580 -600 {}
N -620 -510 -620 -480 {}
N -660 -640 -660 -540 {}
N -660 -590 -690 -590 {}
N -300 -600 -280 -600 {}
N -300 -630 -300 -700 {}
N -300 -570 -300 -440 {}
N -380 -640 -360 -640 {}
N -380 -540 -360 -540 {}
N -380 -670 -380 -700 {}
N -380 -610 -380 -570 {lab=g1}
N -380 -600 -340 -600 {}
N -380 -510 -380 -480 {}
N -420 -640 -420 -540 {}
N -420 -590 -450 -590 {}
N -60 -600 -40 -600 {}
N -60 -630 -60 -700 {}
N -60 -570 -60 -440 {}
N -140 -640 -120 -640 {}
N -140 -540 -120 -540 {}
N -140 -670 -140 -700 {}
N -140 -610 -140 -570 {lab=g2}
N -140 -600 -100 -600 {}
N -140 -510 -140 -480 {}
N -180 -640 -180 -540 {}
N -180 -590 -210 -590 {}
N -820 -440 160 -440 {lab=VCN}
N 160 -440 160 -330 {}
N 160 380 180 380 {}
N 160 520 140 520 {}
N 160 -270 160 350 {lab=NG}
N 160 410 160 490 {lab=sn}
N 160 550 160 700 {}
N 160 300 840 300 {}
N 200 520 260 520 {}
N 260 520 260 300 {}
N 120 380 60 380 {}
N 60 380 60 -440 {}
N 60 380 60 470 {}
N 60 530 60 700 {}
N 60 240 860 240 {}
N 60 100 0 100 {}
N 0 100 0 130 {}
N 0 190 0 210 {}
N 440 520 460 520 {}
N 440 380 460 380 {}
N 440 550 440 700 {}
N 440 410 440 490 {lab=sc}
N 400 520 360 520 {}
N 360 520 360 300 {}
N 400 380 380 380 {}
N 380 380 380 240 {}
N 440 -600 460 -600 {}
N 440 -460 460 -460 {}
N 440 -630 440 -700 {}
N 440 -570 440 -490 {lab=sp}
N 440 -430 440 -330 {lab=PG}
N 440 -270 440 350 {lab=VCP}
N 400 -600 380 -600 {}
N 380 -600 380 -380 {}
N 380 -380 440 -380 {}
N 400 -460 360 -460 {}
N 360 -460 360 -200 {}
N 360 -200 440 -200 {}
N 300 -170 300 -700 {}
N 300 -110 300 -80 {}
N 300 -80 440 -80 {}
N 440 -10 340 -10 {}
N 340 50 340 70 {}
N 440 -380 860 -380 {}
N 440 -200 840 -200 {}
N 920 -600 940 -600 {}
N 920 -460 940 -460 {}
N 920 -630 920 -700 {}
N 920 -570 920 -490 {lab=sd}
N 880 -600 860 -600 {}
N 860 -600 860 -380 {}
N 880 -460 840 -460 {}
N 840 -460 840 -200 {}
N 920 -430 920 -360 {}
N 800 -360 1040 -360 {lab=yp}
N 800 -280 820 -280 {}
N 1040 -280 1020 -280 {}
N 800 -310 800 -360 {}
N 1040 -310 1040 -360 {}
N 960 -270 960 -250 {}
N 960 -360 960 -330 {}
N 920 600 940 600 {}
N 920 460 940 460 {}
N 920 630 920 700 {}
N 920 490 920 570 {lab=nd}
N 880 600 840 600 {}
N 840 600 840 300 {}
N 880 460 860 460 {}
N 860 460 860 240 {}
N 920 430 920 360 {}
N 800 360 1040 360 {lab=yn}
N 800 280 820 280 {}
N 1040 280 1020 280 {}
N 800 310 800 360 {}
N 1040 310 1040 360 {}
N 960 450 960 470 {}
N 960 360 960 390 {}
N 1040 -250 1040 250 {lab=OUT}
N 1040 0 1240 0 {}
N 1180 90 1180 110 {}
N 1180 0 1180 30 {}
N 1100 -280 1080 -280 {}
N 1100 280 1080 280 {lab=gd}
T {Band-scaled charge pump. EN low steers both currents into the dummies, so the bias stays settled.} -1100 -1000 0 0 0.26 0.26 {}
T {IB diode, 51 units of 1u/1u} -1020 -660 0 0 0.16 0.16 {}
T {48 + band units:} -900 -540 0 0 0.16 0.16 {}
T {Icp(band) = Icp(3) x (48 + band) / 51} -900 -440 0 0 0.16 0.16 {}
T {B0: 1 unit} -535 -552 0 0 0.16 0.16 {}
T {B1: 2 units} -295 -552 0 0 0.16 0.16 {}
T {B2: 4 units} -55 -552 0 0 0.16 0.16 {}
T {a branch off has its gate at VDD} -420 -420 0 0 0.16 0.16 {}
T {40u: keeps SNK out of triode at OUT 0.3 V} 175 -264 0 0 0.16 0.16 {}
T {CSN density} 170 330 0 0 0.16 0.16 {}
T {2 units of SNK} 220 510 0 0 0.16 0.16 {}
T {VCN decoupling} -70 536 0 0 0.16 0.16 {}
T {copies the leg current} 460 460 0 0 0.16 0.16 {}
T {2 units of SRC} 450 -564 0 0 0.16 0.16 {}
T {CSP density} 450 -424 0 0 0.16 0.16 {}
T {VCP below PG by the cascode bias} 455 -264 0 0 0.16 0.16 {}
T {VCP held to VDD} 180 -104 0 0 0.16 0.16 {}
T {4 units: 21 uA at band 3, for a 2.5 to 8 MHz loop} 930 -564 0 0 0.16 0.16 {}
T {cascode: flat UP current to OUT 0.8 V} 930 -424 0 0 0.16 0.16 {}
T {small: little gate charge on OUT} 1100 -340 0 0 0.16 0.16 {}
T {4 units: 21 uA at band 3} 930 636 0 0 0.16 0.16 {}
T {long cascode: flat DN current} 930 410 0 0 0.16 0.16 {}
T {wider than SWU: sets the DN edge against UP for zero offset} 1100 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -560 0 1 {name=FLA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -560 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -560 0 0 {name=FLB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -560 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -200 0 0 {name=FNA l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 1 {name=FNB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -200 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 560 0 0 {name=FNT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1490 560 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 -560 0 0 {name=FPT l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -560 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 0 {name=FPA l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 1 {name=FPB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 560 0 1 {name=FLC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 560 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 560 0 0 {name=FLD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 560 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1250 130 0 0 {name=CDM model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 200 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Follower: dummy node at VCTRL so each source sees the same drain voltage on OUT or dummy} 1300 -820 0 0 0.16 0.16 {}
T {NMOS pair: works at VCTRL 0.55 to 0.8 V} 1180 -150 0 0 0.16 0.16 {}
T {PMOS pair, bulk at source: works at VCTRL 0.3 to 0.6 V} 1560 250 0 0 0.16 0.16 {}
T {1u pairs: few mV between dummy and VCTRL} 1300 -260 0 0 0.16 0.16 {}
T {mirror loads} 1560 -610 0 0 0.16 0.16 {}
T {1 unit of SNK: 5 uA, off in power-down} 1480 600 0 0 0.16 0.16 {}
T {1 unit of SRC: 5 uA, off in power-down} 1760 -610 0 0 0.16 0.16 {}
T {mirror loads} 1700 620 0 0 0.16 0.16 {}
T {holds dm through a pulse, sets the follower's dominant pole} 1050 215 0 0 0.16 0.16 {}
N 1250 160 1250 200 {}
N 1240 0 1320 0 {}
N 1320 -200 1320 300 {lab=OUT}
N 1320 -200 1360 -200 {}
N 1320 300 1620 300 {}
N 1620 300 1620 200 {}
N 1620 200 1640 200 {}
N 840 600 840 660 {}
N 840 660 1430 660 {}
N 1430 560 1430 660 {}
N 860 -600 860 -660 {}
N 860 -660 1710 -660 {}
N 1710 -560 1710 -660 {}
N 1400 -590 1400 -700 {}
N 1540 -590 1540 -700 {}
N 1400 -560 1380 -560 {}
N 1540 -560 1560 -560 {}
N 1440 -560 1500 -560 {}
N 1470 -560 1470 -480 {}
N 1470 -480 1400 -480 {}
N 1400 -530 1400 -230 {lab=na}
N 1540 -530 1540 -230 {lab=dm}
N 1400 -200 1420 -200 {}
N 1540 -200 1520 -200 {}
N 1400 -170 1400 -120 {}
N 1400 -120 1540 -120 {lab=nt}
N 1540 -120 1540 -170 {}
N 1470 -120 1470 530 {}
N 1470 560 1490 560 {}
N 1470 590 1470 700 {}
N 1540 -470 1600 -470 {}
N 1600 -470 1600 100 {lab=dm}
N 1580 -200 1600 -200 {}
N 1750 -590 1750 -700 {}
N 1750 -560 1770 -560 {}
N 1750 -530 1750 140 {lab=pt}
N 1680 170 1680 140 {}
N 1680 140 1800 140 {}
N 1800 140 1800 170 {}
N 1680 200 1700 200 {}
N 1700 200 1700 140 {}
N 1800 200 1780 200 {}
N 1780 200 1780 140 {}
N 1680 230 1680 530 {lab=pa}
N 1800 230 1800 530 {lab=dm}
N 1720 560 1760 560 {}
N 1740 560 1740 480 {}
N 1740 480 1680 480 {}
N 1680 560 1660 560 {}
N 1800 560 1820 560 {}
N 1680 590 1680 700 {}
N 1800 590 1800 700 {}
N 1800 480 1860 480 {}
N 1860 480 1860 100 {lab=dm}
N 1840 200 1860 200 {}
N 800 -250 800 -220 {}
N 800 -220 1000 -220 {}
N 1000 -220 1000 220 {}
N 1000 220 800 220 {}
N 800 220 800 250 {}
N 1000 100 1860 100 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 540 -30 0 0 {name=xgu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 480 -50 0 1 {name=l200 sig_type=std_logic lab=UP}
C {lab_pin.sym} 480 -10 0 1 {name=l201 sig_type=std_logic lab=EN}
N 600 -30 620 -30 {}
N 620 -30 640 -30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 -30 0 0 {name=xgu_buffer1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 780 -30 0 0 {name=xgu_buffer2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 720 -30 740 -30 {}
N 820 -30 1100 -30 {}
N 1100 -30 1100 -280 {}
N 620 -30 620 -90 {}
N 620 -90 680 -90 {}
N 680 -90 820 -90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -120 0 0 {name=MUN_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -120 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -120 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MUP_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -120 0 1 {name=l205 sig_type=std_logic lab=VDD}
N 680 -150 820 -150 {}
N 820 -150 840 -150 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 880 -150 0 0 {name=xgu_dummy VDD=VDD VSS=VSS prefix=sg13g2_ }
N 920 -150 940 -150 {}
N 940 -150 940 -185 {}
N 940 -185 740 -185 {}
N 740 -185 740 -280 {}
N 740 -280 760 -280 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 540 70 0 0 {name=xgd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 480 50 0 1 {name=l206 sig_type=std_logic lab=DN}
C {lab_pin.sym} 480 90 0 1 {name=l207 sig_type=std_logic lab=EN}
N 600 70 620 70 {}
N 620 70 680 70 {}
N 680 70 820 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MDN_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 100 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MDP_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l211 sig_type=std_logic lab=VDD}
N 680 130 820 130 {}
N 820 130 840 130 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 880 130 0 0 {name=xgd_main VDD=VDD VSS=VSS prefix=sg13g2_ }
N 920 130 1100 130 {}
N 1100 130 1100 280 {}
N 620 70 620 170 {}
N 620 170 640 170 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 170 0 0 {name=xgd_buffer1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 780 170 0 0 {name=xgd_buffer2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 720 170 740 170 {}
N 820 170 840 170 {}
N 840 170 840 205 {}
N 840 205 740 205 {}
N 740 205 740 280 {}
N 740 280 760 280 {}
T {NAND: EN low turns SWU and SWD off and the dummies on} 470 -230 0 0 0.16 0.16 {}
T {Each switch and its dummy are driven through two inverters against a pass gate and one inverter, so they change over at the same delay and UP and DN lose equal charge at each edge.} -1100 -940 0 0 0.2 0.2 {}
T {minimum, always on, matches the first inverter} 560 -175 0 0 0.16 0.16 {}
T {minimum, always on, matches the first inverter} 560 215 0 0 0.16 0.16 {}
T {UPB and DNB are left open: the drive makes its own complements after the enable gate.} -1100 -970 0 0 0.2 0.2 {}
