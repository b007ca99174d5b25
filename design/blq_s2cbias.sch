v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Converter bias: VCM from a diode stack, VREF at half the supply for the output buffers' duty servos} -260 -400 0 0 0.2 0.2 {}
N -260 -300 1100 -300 {}
N -260 400 1100 400 {}
C {opin.sym} 420 -60 0 0 {name=p1 lab=VCM}
C {ipin.sym} -260 200 0 0 {name=p2 lab=PD}
C {opin.sym} 1060 60 0 0 {name=p5 lab=VREF}
C {iopin.sym} -260 -300 0 1 {name=p3 lab=VDD}
C {iopin.sym} -260 400 0 1 {name=p4 lab=VSS}
N -260 200 -200 200 {}
C {lab_pin.sym} -200 200 0 1 {name=l1 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -230 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -230 150 -230 {}
C {lab_pin.sym} 150 -230 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 120 -260 120 -300 {}
C {lab_pin.sym} 80 -230 0 0 {name=l3 sig_type=std_logic lab=PD}
T {opens in power-down} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -130 0 0 {name=RTOP w=0.5e-6 l=6.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 120 -200 120 -160 {}
C {lab_wire.sym} 120 -180 0 0 {name=l4 lab=FEED}
T {RTOP: about 100 uA,} -200 -40 0 0 0.2 0.2 {}
T {stiff under two converters} -200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MREF l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 20 150 20 {}
C {lab_pin.sym} 150 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 120 -100 120 -10 {}
N 120 -60 420 -60 {}
C {lab_wire.sym} 270 -60 0 0 {name=l6 lab=VCM}
N 80 20 60 20 {}
N 60 20 60 -60 {}
N 60 -60 120 -60 {}
T {diode, large for matching} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 140 0 0 {name=RBOTTOM w=0.5e-6 l=6.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 120 50 120 110 {}
C {lab_wire.sym} 120 80 0 0 {name=l7 lab=SOURCE}
N 120 170 120 400 {}
T {RBOTTOM: tracks the} -200 250 0 0 0.2 0.2 {}
T {tail resistors} -200 270 0 0 0.2 0.2 {}
N 0 -160 0 -180 {}
N 0 -180 120 -180 {}
N 0 -100 0 -80 {}
C {lab_pin.sym} 0 -80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {local wire} -160 -140 0 0 0.2 0.2 {}
N 0 90 0 80 {}
N 0 80 120 80 {}
N 0 150 0 170 {}
C {lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {local wire} -160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 140 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 140 310 140 {}
C {lab_pin.sym} 310 140 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 280 110 280 -60 {}
N 280 170 280 400 {}
C {lab_pin.sym} 240 140 0 0 {name=l11 sig_type=std_logic lab=PD}
T {MOFF: grounds VCM when down} 290 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 40 0 0 {name=CDEC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 -130 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
N 380 10 380 -60 {}
N 380 70 380 400 {}
T {holds shared bias} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -230 0 0 {name=MRON l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -230 750 -230 {}
C {lab_pin.sym} 750 -230 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 720 -260 720 -300 {}
C {lab_pin.sym} 680 -230 0 0 {name=l13 sig_type=std_logic lab=PD}
T {opens in power-down; 20 um, so its drop} 760 -270 0 0 0.2 0.2 {}
T {moves VREF by about 1 mV} 760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 -100 0 0 {name=RRTOP w=4e-6 l=144e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 720 -200 720 -130 {}
C {lab_wire.sym} 720 -165 0 0 {name=l14 lab=RTAP}
T {RRTOP, RRBOT: 50 kohm, 576 um2 each:} 840 -190 0 0 0.2 0.2 {}
T {VREF within 0.9 mV (sigma), 12 uA} 840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 220 0 0 {name=RRBOT w=4e-6 l=144e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 720 -70 720 190 {}
N 720 250 720 400 {}
N 720 60 1060 60 {}
C {lab_wire.sym} 890 60 0 0 {name=l15 lab=VREF}
T {half the supply for the four} 560 300 0 0 0.2 0.2 {}
T {buffers' duty servos} 560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 180 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 960 150 960 60 {}
N 960 210 960 400 {}
T {holds VREF against} 980 200 0 0 0.2 0.2 {}
T {the pairs' kicks} 980 220 0 0 0.2 0.2 {}
