v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -480 -640 220 -640 {}
N -480 -60 -380 -60 {}
N -480 300 -330 300 {}
N -480 560 -440 560 {}
N -480 700 300 700 {}
N -440 560 -400 560 {}
N -320 -60 100 -60 {}
N -270 300 460 300 {}
N 40 -50 40 460 {}
N 40 460 190 460 {}
N 100 -150 100 -60 {}
N 100 -60 100 0 {}
N 100 0 180 0 {}
N 220 -640 380 -640 {}
N 220 -230 220 -640 {}
N 220 -170 220 -150 {}
N 220 -150 220 -50 {}
N 220 -50 40 -50 {}
N 220 -50 220 -30 {}
N 220 30 220 60 {}
N 220 60 300 60 {}
N 250 460 1220 460 {}
N 300 60 300 120 {}
N 300 180 300 700 {}
N 300 700 1060 700 {}
N 380 -640 980 -640 {}
N 380 -230 380 -640 {}
N 380 -170 380 -150 {}
N 380 -150 380 -60 {}
N 380 -60 380 -30 {}
N 380 -60 480 -60 {}
N 380 30 380 60 {}
N 380 60 300 60 {}
N 460 0 420 0 {}
N 460 0 500 0 {}
N 460 300 460 0 {}
N 460 300 540 300 {}
N 540 -60 860 -60 {}
N 540 300 540 270 {}
N 800 -50 800 300 {}
N 800 300 950 300 {}
N 860 -150 860 -60 {}
N 860 -60 860 0 {}
N 860 0 940 0 {}
N 980 -640 1140 -640 {}
N 980 -230 980 -640 {}
N 980 -170 980 -150 {}
N 980 -150 980 -50 {}
N 980 -50 800 -50 {}
N 980 -50 980 -30 {}
N 980 30 980 60 {}
N 980 60 1060 60 {}
N 1010 300 1980 300 {}
N 1060 60 1060 120 {}
N 1060 180 1060 700 {}
N 1060 700 1820 700 {}
N 1140 -640 1740 -640 {}
N 1140 -230 1140 -640 {}
N 1140 -170 1140 -150 {}
N 1140 -150 1140 -60 {}
N 1140 -60 1140 -30 {}
N 1140 -60 1240 -60 {}
N 1140 30 1140 60 {}
N 1140 60 1060 60 {}
N 1220 0 1180 0 {}
N 1220 0 1260 0 {}
N 1220 460 1220 0 {}
N 1220 460 1300 460 {}
N 1300 -60 1620 -60 {}
N 1300 460 1300 430 {}
N 1620 -560 1620 -210 {}
N 1620 -150 1620 -60 {}
N 1620 -60 1620 0 {}
N 1620 0 1700 0 {}
N 1700 -320 1940 -320 {}
N 1700 -260 1700 -320 {}
N 1700 -260 1700 -150 {}
N 1700 -150 1740 -150 {}
N 1740 -640 1900 -640 {}
N 1740 -290 1740 -640 {}
N 1740 -230 1740 -150 {}
N 1740 -150 1740 -100 {}
N 1740 -100 1740 -30 {}
N 1740 30 1740 60 {}
N 1740 60 1820 60 {}
N 1820 60 1820 120 {}
N 1820 180 1820 700 {}
N 1820 700 2220 700 {}
N 1900 -640 2220 -640 {}
N 1900 -290 1900 -640 {}
N 1900 -230 1900 -200 {}
N 1900 -200 1900 -100 {}
N 1900 -100 1900 -30 {}
N 1900 -100 2080 -100 {}
N 1900 30 1900 60 {}
N 1900 60 1820 60 {}
N 1940 -320 1940 -260 {}
N 1980 0 1940 0 {}
N 1980 0 2020 0 {}
N 1980 300 1980 0 {}
N 1980 300 2060 300 {}
N 2060 300 2060 270 {}
N 2080 -100 2080 0 {}
N 2080 0 2140 0 {}
N 2140 -110 2140 0 {}
N 2140 0 2140 110 {}
N 2140 110 2180 110 {}
N 2180 -110 2140 -110 {}
N 2220 -640 2580 -640 {}
N 2220 -140 2220 -640 {}
N 2220 -80 2220 0 {}
N 2220 0 2220 80 {}
N 2220 0 2260 0 {}
N 2220 140 2220 700 {}
N 2220 700 2320 700 {}
N 2260 0 2320 0 {}
N 2320 0 2320 230 {}
N 2320 0 2500 0 {}
N 2320 290 2320 340 {}
N 2320 340 2320 430 {}
N 2320 340 3120 340 {}
N 2320 490 2320 700 {}
N 2320 700 2580 700 {}
N 2500 -110 2500 0 {}
N 2500 0 2500 110 {}
N 2500 110 2540 110 {}
N 2540 -110 2500 -110 {}
N 2580 -640 3220 -640 {}
N 2580 -140 2580 -640 {}
N 2580 -80 2580 0 {}
N 2580 0 2580 80 {}
N 2580 0 2700 0 {}
N 2580 140 2580 700 {}
N 2580 700 2700 700 {}
N 2700 0 2700 230 {}
N 2700 0 3020 0 {}
N 2700 290 2700 380 {}
N 2700 380 2700 430 {}
N 2700 380 3480 380 {}
N 2700 490 2700 700 {}
N 2700 700 3300 700 {}
N 3120 0 3180 0 {}
N 3120 340 3120 0 {}
N 3180 -320 3420 -320 {}
N 3180 -260 3180 -320 {}
N 3180 -260 3180 -150 {}
N 3180 -150 3220 -150 {}
N 3220 -640 3380 -640 {}
N 3220 -290 3220 -640 {}
N 3220 -230 3220 -150 {}
N 3220 -150 3220 -100 {}
N 3220 -100 3220 -30 {}
N 3220 30 3220 60 {}
N 3220 60 3300 60 {}
N 3300 60 3300 110 {}
N 3300 110 3300 160 {}
N 3300 220 3300 700 {}
N 3300 700 3800 700 {}
N 3380 -640 4040 -640 {}
N 3380 -290 3380 -640 {}
N 3380 -230 3380 -100 {}
N 3380 -100 3380 -30 {}
N 3380 -100 3600 -100 {}
N 3380 30 3380 60 {}
N 3380 60 3300 60 {}
N 3420 -320 3420 -260 {}
N 3480 0 3420 0 {}
N 3480 380 3480 0 {}
N 3600 -560 1620 -560 {}
N 3600 -300 3600 -560 {}
N 3600 -220 3600 -300 {}
N 3600 -140 3600 -220 {}
N 3600 -140 3800 -140 {}
N 3600 -100 3600 -140 {}
N 3600 -100 3600 -40 {}
N 3600 20 3600 100 {}
N 3800 -140 3800 -120 {}
N 3800 -60 3800 700 {}
N 3800 700 4040 700 {}
N 3960 -200 3960 20 {}
N 3960 20 4000 20 {}
N 4000 -200 3960 -200 {}
N 4040 -640 4080 -640 {}
N 4040 -230 4040 -640 {}
N 4040 -170 4040 -90 {}
N 4040 -90 3840 -90 {}
N 4040 -90 4040 -10 {}
N 4040 50 4040 700 {}
N 4040 700 4080 700 {}
C {ipin.sym} -480 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} -480 300 0 0 {name=p4 lab=INN}
C {opin.sym} 3020 0 0 0 {name=p6 lab=OUT}
C {iopin.sym} -480 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -480 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} -480 560 0 0 {name=p5 lab=VCM}
C {lab_pin.sym} -400 560 0 0 {name=l1 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} -350 -60 3 0 {name=CIP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -180 0 0 {name=RGP1 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -210 0 1 {name=l2 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} -300 300 3 0 {name=CIN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 540 240 0 0 {name=RGN1 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 210 0 0 {name=l4 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=RTAIL1 w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 220 -200 0 0 {name=RLN1 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 380 -200 0 0 {name=RLP1 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 510 -60 3 0 {name=CP2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 -180 0 0 {name=RGP2 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -210 0 1 {name=l10 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 220 460 3 0 {name=CN2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RGN2 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l12 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 1 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1060 150 0 0 {name=RTAIL2 w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 980 -200 0 0 {name=RLN2 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1140 -200 0 0 {name=RLP2 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1270 -60 3 0 {name=CP3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 -180 0 0 {name=RGP3 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 980 300 3 0 {name=CN3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 240 0 0 {name=RGN3 w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 210 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 0 0 0 {name=MP3 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 1 {name=MN3 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 150 0 0 {name=RTAIL3 w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -260 0 0 {name=MMD l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -260 0 1 {name=MMO l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -260 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -260 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1900 -100 0 0 {name=l25 sig_type=std_logic lab=COMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -110 0 0 {name=MPS l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 110 0 0 {name=MNS l=0.2u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 110 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -110 0 0 {name=MPO l=0.2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 110 0 0 {name=MNO l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -110 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 110 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2320 260 0 0 {name=RFG w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 260 0 0 {name=RFR w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2320 460 0 0 {name=CFG model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 460 0 0 {name=CFR model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -260 0 0 {name=MLA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -260 0 1 {name=MLB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -260 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 -260 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MA l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 1 {name=MB l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 190 0 0 {name=MT l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 190 0 1 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3300 190 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3600 -10 0 0 {name=RZ w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3600 130 0 0 {name=CI model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 160 0 0 {name=l43 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 -90 0 1 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -90 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -200 0 0 {name=MPD l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 20 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4040 -200 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4040 20 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 -200 0 0 {name=l47 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 3600 -300 0 0 {name=l48 sig_type=std_logic lab=TRIM}
T {blocks divider level} -420 -110 0 0 0.2 0.2 {}
T {40 kohm, linear} -50 -250 0 0 0.2 0.2 {}
T {fast, offset blocked} 190 90 0 0 0.2 0.2 {}
T {tail near 150 uA} 320 200 0 0 0.2 0.2 {}
T {load, gain near 3} 240 -290 0 0 0.2 0.2 {}
T {drops first-stage offset} 440 -110 0 0 0.2 0.2 {}
T {40 kohm, linear} 710 -250 0 0 0.2 0.2 {}
T {same as first stage} 950 90 0 0 0.2 0.2 {}
T {tail near 150 uA} 1080 200 0 0 0.2 0.2 {}
T {load, gain near 3} 1000 -290 0 0 0.2 0.2 {}
T {drops second-stage offset} 1200 -110 0 0 0.2 0.2 {}
T {biased from the duty loop} 1490 -250 0 0 0.2 0.2 {}
T {large for offset} 1710 90 0 0 0.2 0.2 {}
T {tail near 230 uA} 1840 200 0 0 0.2 0.2 {}
T {mirror, tracks inverter} 1710 -380 0 0 0.2 0.2 {}
T {sets the edge} 2160 180 0 0 0.2 0.2 {}
T {slow fall offsets the buffer} 2520 180 0 0 0.2 0.2 {}
T {40 MHz filters} 2340 200 0 0 0.2 0.2 {}
T {long for offset} 3230 -380 0 0 0.2 0.2 {}
T {16 um2 each, about 1 mV} 3170 90 0 0 0.2 0.2 {}
T {about 2 uA, off with VCM} 3310 230 0 0 0.2 0.2 {}
T {zero for damping} 3380 -30 0 0 0.2 0.2 {}
T {integrator} 3620 160 0 0 0.2 0.2 {}
T {grounds TRIM in power-down} 3750 -190 0 0 0.2 0.2 {}
T {weak PMOS, so low while VCM is up} 4050 90 0 0 0.2 0.2 {}
