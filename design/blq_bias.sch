v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every IB output sinks 10 uA; the 2.5 V-domain ones stand on an sg13_hv cascode} -300 -440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -380 0 0 {name=p1 lab=IREF}
C {ipin.sym} -300 -350 0 0 {name=p2 lab=PD}
C {opin.sym} -300 -320 0 0 {name=p3 lab=VMID}
C {iopin.sym} -300 -290 0 0 {name=p4 lab=IB_RING}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=IB_EF}
C {iopin.sym} -300 -230 0 0 {name=p6 lab=IB_DIV}
C {iopin.sym} -300 -200 0 0 {name=p7 lab=IB_CP}
C {iopin.sym} -300 -170 0 0 {name=p8 lab=VDD12}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=VDD25}
C {iopin.sym} -300 -110 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {reference diode, long for matching and strong inversion} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {power-down: mirror gate to ground} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MDIV l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=IB_DIV}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
T {1:1, divider replica} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MCP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=IB_CP}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=VSS}
T {1:1, pump reference} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRING l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=CAS_RING}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VSS}
T {1:1, ring bias} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MRINGC l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=IB_RING}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=VDD12}
C {lab_pin.sym} 620 -120 0 0 {name=l23 lab=CAS_RING}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=VSS}
T {wide hv cascode leaves the mirror in saturation} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MEF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=CAS_EF}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VSS}
T {1:1, follower bias} 940 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=MEFC l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l29 lab=IB_EF}
C {lab_pin.sym} 880 -150 0 0 {name=l30 lab=VDD12}
C {lab_pin.sym} 920 -120 0 0 {name=l31 lab=CAS_EF}
C {lab_pin.sym} 920 -150 0 0 {name=l32 lab=VSS}
T {wide hv cascode leaves the mirror in saturation} 940 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RTOP w=1u l=24.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=VDD12}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=VMID}
T {6.5 kohm, VMID 0.55 V at 100 uA} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=RBOT w=1u l=20.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 0 {name=l35 lab=VMID}
C {lab_pin.sym} 0 580 0 0 {name=l36 lab=FOOT}
T {5.35 kohm plus the footer} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=MFOOT l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l37 lab=FOOT}
C {lab_pin.sym} 280 550 0 0 {name=l38 lab=PDB}
C {lab_pin.sym} 320 580 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 550 0 0 {name=l40 lab=VSS}
T {footer near 150 ohm} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MMIDLOW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l41 lab=VMID}
C {lab_pin.sym} 580 550 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 620 580 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 550 0 0 {name=l44 lab=VSS}
T {VMID low in power-down} 640 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 550 0 0 {name=xinv VDD=VDD12 VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 550 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 940 550 0 0 {name=l46 lab=PDB}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l47 lab=IREF}
C {lab_pin.sym} 1200 30 0 0 {name=l48 lab=VSS}
T {mirror gate line} 1220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l49 lab=CAS_RING}
C {lab_pin.sym} 1200 180 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 150 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 120 0 0 {name=l51 lab=CAS_EF}
C {lab_pin.sym} 1400 180 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=l53 lab=FOOT}
C {lab_pin.sym} 1200 380 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 350 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 320 0 0 {name=l55 lab=PDB}
C {lab_pin.sym} 1400 380 0 0 {name=l56 lab=VSS}
T {local nets} 1220 340 0 0 0.2 0.2 {}
