v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -180 -250 0 1 {name=p1 lab=IB}
C {opin.sym} 1560 400 0 0 {name=p2 lab=VBT}
C {iopin.sym} -180 -500 0 1 {name=p3 lab=VDD}
C {iopin.sym} -180 520 0 1 {name=p4 lab=VSS}
N -180 -500 1560 -500 {}
N -180 520 1560 520 {}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=RIB w=0.5u l=12.35u b=5 model=rppd body=VSS spiceprefix=X m=1}
T {40 kohm, A 0.4 V below VDD} -170 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -420 0 0 {name=CIB model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {1 pF, IB noise pole near 4 MHz} -175 -365 0 0 0.2 0.2 {}
N -120 -450 -120 -500 {}
N -120 -390 -120 -370 {}
N -120 -370 0 -370 {}
N 0 -450 0 -500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -320 0 0 {name=MPB l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IB diode} -150 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -320 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 0 -390 0 -370 {}
N 0 -370 0 -350 {}
N 0 -290 0 -250 {}
N -40 -320 -60 -320 {}
N -60 -320 -60 -250 {}
N -180 -250 -120 -250 {}
N -120 -250 -60 -250 {}
N -60 -250 0 -250 {}
N 0 -250 100 -250 {}
C {sg13g2_pr/cap_cpara.sym} -120 -180 0 0 {name=CWIB model=cparasitic C=2f spiceprefix=X}
N -120 -250 -120 -210 {}
C {lab_pin.sym} -120 -150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 160 -420 0 0 {name=RT w=0.5u l=12.35u b=5 model=rppd body=VSS spiceprefix=X m=1}
T {equal to RIB} 180 -470 0 0 0.2 0.2 {}
N 160 -450 160 -500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -320 0 0 {name=MPT l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copies IB, 10 uA} 180 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -320 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 160 -390 160 -350 {}
N 120 -320 100 -320 {}
N 100 -320 100 -250 {}
N 160 -290 160 240 {}
N 160 240 160 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 300 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail mirror input} 20 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 160 330 160 520 {}
N 120 300 100 300 {}
N 100 300 100 240 {}
N 100 240 160 240 {}
N 160 240 300 240 {}
N 300 240 520 240 {}
N 520 240 800 240 {}
N 800 240 800 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=MSENSE l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low while IREF flows} 360 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 300 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 340 330 340 520 {}
N 300 240 300 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -420 0 0 {name=MWEAK l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA pull-up} 360 -470 0 0 0.2 0.2 {}
N 340 -450 340 -500 {}
C {lab_pin.sym} 340 -420 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -420 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 340 -390 340 -300 {}
N 340 -300 340 200 {}
N 340 200 340 270 {}
N 340 -300 700 -300 {}
N 700 -300 700 -420 {}
N 700 -420 820 -420 {}
N 340 200 1160 200 {}
N 1160 200 1160 100 {}
N 1160 100 1180 100 {}
C {sg13g2_pr/rppd.sym} 500 -420 0 0 {name=RY w=0.5u l=7.35u b=1 model=rppd body=VSS spiceprefix=X m=1}
T {RIB/5, 50 uA} 400 -470 0 0 0.2 0.2 {}
N 500 -450 500 -500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -250 0 0 {name=MRC l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, gate on VDD} 380 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -250 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -250 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 500 -390 500 -360 {}
N 500 -360 500 -330 {}
N 500 -330 500 -280 {}
C {sg13g2_pr/npn13G2.sym} 480 -120 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
T {ring tail replica} 380 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -120 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 500 -220 500 -150 {}
N 460 -120 440 -120 {}
N 440 -120 440 400 {}
N 500 -90 500 -40 {}
N 500 -40 500 10 {}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=RER w=0.5u l=14.07u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {same drop as the ring tails} 380 100 0 0 0.2 0.2 {}
N 500 70 500 520 {}
C {sg13g2_pr/cap_cpara.sym} 540 10 0 0 {name=CWER model=cparasitic C=2f spiceprefix=X}
N 500 -40 540 -40 {}
N 540 -40 540 -20 {}
C {lab_pin.sym} 540 40 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 500 -330 560 -330 {}
N 560 -330 560 0 {}
N 560 0 620 0 {}
N 620 0 740 0 {}
C {sg13g2_pr/cap_cpara.sym} 620 60 0 0 {name=CWY model=cparasitic C=2f spiceprefix=X}
N 620 0 620 30 {}
C {lab_pin.sym} 620 90 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -420 0 0 {name=MPSW l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load supply switch} 880 -470 0 0 0.2 0.2 {}
N 860 -450 860 -500 {}
C {lab_pin.sym} 860 -420 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 860 -390 860 -360 {}
N 780 -360 860 -360 {}
N 860 -360 980 -360 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -300 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 4 load} 620 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 4 load} 1000 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -300 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 780 -360 780 -330 {}
N 980 -360 980 -330 {}
N 740 -300 720 -300 {}
N 720 -300 720 -240 {}
N 720 -240 780 -240 {}
N 940 -300 900 -300 {}
N 900 -300 900 -240 {}
N 900 -240 780 -240 {}
N 780 -270 780 -240 {}
N 780 -240 780 -150 {}
N 780 -150 780 -30 {}
N 980 -270 980 -120 {}
N 980 -120 980 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=MA1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 4, low offset} 620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 1 {name=MA2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 4, low offset} 1000 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 780 30 780 60 {}
N 780 60 880 60 {}
N 880 60 980 60 {}
N 980 60 980 30 {}
N 0 -370 40 -370 {}
N 40 -370 40 -200 {}
N 40 -200 1100 -200 {}
N 1100 -200 1100 0 {}
N 1100 0 1020 0 {}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=CWDA model=cparasitic C=2f spiceprefix=X}
N 780 -150 700 -150 {}
N 700 -150 700 -130 {}
C {lab_pin.sym} 700 -70 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 140 0 0 {name=MNT l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA tail, twice MNB} 900 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 140 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 880 60 880 80 {}
N 880 80 880 110 {}
N 880 170 880 520 {}
N 800 140 840 140 {}
C {sg13g2_pr/cap_cpara.sym} 940 140 0 0 {name=CWCS model=cparasitic C=2f spiceprefix=X}
N 880 80 940 80 {}
N 940 80 940 110 {}
C {lab_pin.sym} 940 170 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 980 -120 1040 -120 {}
N 1040 -120 1140 -120 {}
N 1140 -120 1220 -120 {}
N 1220 -120 1280 -120 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -60 0 0 {name=CWO model=cparasitic C=2f spiceprefix=X}
N 1040 -120 1040 -90 {}
C {lab_pin.sym} 1040 -30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1140 100 0 0 {name=CO model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {1 pF dominant pole} 1040 160 0 0 0.2 0.2 {}
N 1140 -120 1140 70 {}
N 1140 130 1140 520 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MPDN l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 um, holds O at ground without IREF and while VDD rises} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1220 70 1220 -120 {}
N 1220 130 1220 520 {}
C {sg13g2_pr/rppd.sym} 1320 -250 0 0 {name=RHC w=0.5u l=19.4u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {10 kohm, QH near 1.1 V VCE} 1340 -290 0 0 0.2 0.2 {}
N 1320 -280 1320 -500 {}
C {sg13g2_pr/npn13G2.sym} 1300 -120 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
T {base current helper} 1340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -120 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1320 -220 1320 -150 {}
N 1320 -90 1320 400 {}
N 440 400 1320 400 {}
N 1320 400 1400 400 {}
N 1400 400 1460 400 {}
N 1460 400 1560 400 {}
C {sg13g2_pr/rppd.sym} 1460 460 0 0 {name=RVBT w=0.5u l=22.77u b=3 model=rppd body=VSS spiceprefix=X m=1}
T {helper bias, 24 uA} 1480 480 0 0 0.2 0.2 {}
N 1460 400 1460 430 {}
N 1460 490 1460 520 {}
C {sg13g2_pr/cap_cpara.sym} 1400 460 0 0 {name=CWVBT model=cparasitic C=2f spiceprefix=X}
N 1400 400 1400 430 {}
C {lab_pin.sym} 1400 490 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 -300 0 0 {name=CIBV model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {200 fF, IB follows VDD up} 70 -230 0 0 0.2 0.2 {}
N 60 -330 60 -500 {}
N 60 -270 60 -250 {}
T {Ring tail bias: QR carries 5 x IB, VBT follows; every current stops without IB} -180 -580 0 0 0.3 0.3 {}
