v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCTRL carries 0.65 pF in all: C2 plus about 0.1 pF of V-to-I input, pump drains and wire} -300 -420 0 0 0.2 0.2 {}
T {preset acts on the node of C1, so C1 settles in tens of ns and not through R1} -300 -390 0 0 0.2 0.2 {}
C {ipin.sym} -300 -320 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -300 -290 0 0 {name=p2 lab=VPRE}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=PRE}
C {ipin.sym} -300 -230 0 0 {name=p4 lab=PREB}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=NINT}
T {R1 10 kohm, zero at 0.8 MHz} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=115.5u l=115.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=NINT}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
T {C1 20 pF, C1/C2 about 30} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=19.1u l=19.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
T {C2 0.55 pF, rest of 0.65 pF is on the net} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=NINT}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=PRE}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=VPRE}
C {lab_pin.sym} 20 200 0 0 {name=l10 lab=VSS}
T {preset gate, a few hundred ohms at tt} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l11 lab=VPRE}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=PREB}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=NINT}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=VDD}
T {2x NMOS width for the PMOS mobility} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=VCTRL}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=VSS}
T {wire to pump and V-to-I} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l21 lab=NINT}
C {lab_pin.sym} 600 230 0 0 {name=l22 lab=VSS}
T {wire to C1} 620 190 0 0 0.2 0.2 {}
