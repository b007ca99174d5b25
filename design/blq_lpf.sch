v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1080 -450 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} 330 0 0 0 {name=p2 lab=VMID}
C {ipin.sym} 300 320 0 0 {name=p3 lab=VLOW}
C {ipin.sym} 300 -320 0 0 {name=p4 lab=VHIGH}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=PRE}
C {ipin.sym} -300 -120 0 0 {name=p6 lab=PREB}
C {ipin.sym} -300 180 0 0 {name=p7 lab=PRE_LOW}
C {ipin.sym} -300 -180 0 0 {name=p8 lab=PRE_HIGH}
C {iopin.sym} -300 -700 0 1 {name=p9 lab=VDD}
C {iopin.sym} -300 560 0 1 {name=p10 lab=VSS}
N -300 -700 1080 -700 {lab=VDD}
N -300 560 1080 560 {lab=VSS}
T {Loop filter: R1 and C1 from VCTRL to ground beside C2, preset on the node of C1 to one of three levels} -300 -660 0 0 0.3 0.3 {}
T {The preset acts on the node of C1, so C1 settles in tens of ns and not through R1.} -300 -610 0 0 0.2 0.2 {}
T {PRE_LOW and PRE_HIGH pick the level while PRE is high. The logic keeps them set through loop close, so each end gate needs PRE too.} -300 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 1 0 {name=MHIGHN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 3 0 {name=MHIGHP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -400 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 400 -240 0 0 {name=l2 lab=VDD}
T {0.80 V gate; PMOS doubled, the NMOS is weak at 0.80 V} 600 -300 0 0 0.2 0.2 {}
N 300 -320 370 -320 {lab=VHIGH}
N 370 -400 370 -320 {lab=VHIGH}
N 370 -320 370 -240 {lab=VHIGH}
N 430 -400 430 -320 {lab=NINT}
N 430 -320 430 -240 {lab=NINT}
N 430 -320 560 -320 {lab=NINT}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 1 0 {name=MMIDN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 3 0 {name=MMIDP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 400 80 0 0 {name=l4 lab=VDD}
T {VMID gate, a few hundred ohms at tt; PMOS twice as wide for its mobility} 600 -60 0 0 0.2 0.2 {}
N 330 0 370 0 {lab=VMID}
N 370 -80 370 0 {lab=VMID}
N 370 0 370 80 {lab=VMID}
N 430 -80 430 0 {lab=NINT}
N 430 0 430 80 {lab=NINT}
N 430 0 560 0 {lab=NINT}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 1 0 {name=MLOWP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 3 0 {name=MLOWN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 240 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 400 0 0 {name=l6 lab=VSS}
T {0.30 V gate, sized as the VMID gate} 600 280 0 0 0.2 0.2 {}
N 300 320 370 320 {lab=VLOW}
N 370 240 370 320 {lab=VLOW}
N 370 320 370 400 {lab=VLOW}
N 430 240 430 320 {lab=NINT}
N 430 320 430 400 {lab=NINT}
N 430 320 560 320 {lab=NINT}

N 560 -390 560 -320 {lab=NINT}
N 560 -320 560 0 {lab=NINT}
N 560 0 560 320 {lab=NINT}
N 560 320 560 450 {lab=NINT}
C {lab_wire.sym} 560 -320 0 0 {name=l7 lab=NINT}

C {sg13g2_pr/rppd.sym} 560 -420 0 0 {name=R1 w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 10 kohm, zero at 0.8 MHz} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 480 0 0 {name=C1 model=cap_cmim w=115.5u l=115.5u m=1 spiceprefix=X}
T {C1 20 pF, C1/C2 about 30} 300 465 0 0 0.2 0.2 {}
N 560 510 560 560 {lab=VSS}
N 560 450 680 450 {lab=NINT}
C {sg13g2_pr/cap_cpara.sym} 680 480 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {wire to C1} 700 500 0 0 0.2 0.2 {}
N 680 510 680 560 {lab=VSS}

N 560 -450 840 -450 {lab=VCTRL}
N 840 -450 960 -450 {lab=VCTRL}
N 960 -450 1080 -450 {lab=VCTRL}
N 840 -450 840 -230 {lab=VCTRL}
C {sg13g2_pr/cap_cmim.sym} 840 -200 0 0 {name=C2 model=cap_cmim w=19.1u l=19.1u m=1 spiceprefix=X}
T {C2 0.55 pF; VCTRL carries 0.65 pF with the V-to-I input, pump drains and wire} 860 -120 0 0 0.2 0.2 {}
N 840 -170 840 560 {lab=VSS}
N 960 -450 960 -230 {lab=VCTRL}
C {sg13g2_pr/cap_cpara.sym} 960 -200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire to pump and V-to-I} 980 -180 0 0 0.2 0.2 {}
N 960 -170 960 560 {lab=VSS}

C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -200 0 0 {name=xnandh VDD=VDD VSS=VSS prefix=sg13g2_ }
N -300 -220 -60 -220 {lab=PRE}
N -300 -180 -60 -180 {lab=PRE_HIGH}
N 60 -200 120 -200 {lab=HIGH_OFF}
N 120 -200 400 -200 {lab=HIGH_OFF}
C {lab_wire.sym} 120 -200 0 0 {name=l8 lab=HIGH_OFF}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -440 0 0 {name=xinvh VDD=VDD VSS=VSS prefix=sg13g2_ }
N 120 -200 120 -440 {lab=HIGH_OFF}
N 120 -440 160 -440 {lab=HIGH_OFF}
N 240 -440 400 -440 {lab=HIGH_ON}
C {lab_wire.sym} 320 -440 0 0 {name=l12 lab=HIGH_ON}

C {sg13g2_stdcells/sg13g2_nor3_1.sym} 160 -120 0 0 {name=xnorm VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 -160 0 0 {name=l13 lab=PRE_HIGH}
N 40 -160 100 -160 {lab=PRE_HIGH}
N -300 -120 100 -120 {lab=PREB}
C {lab_pin.sym} 40 -80 0 0 {name=l14 lab=PRE_LOW}
N 40 -80 100 -80 {lab=PRE_LOW}
N 220 -120 240 -120 {lab=MID_ON}
N 240 -120 400 -120 {lab=MID_ON}
C {lab_wire.sym} 320 -120 0 0 {name=l10 lab=MID_ON}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 120 0 0 {name=xinvm VDD=VDD VSS=VSS prefix=sg13g2_ }
N 240 -120 240 120 {lab=MID_ON}
N 240 120 260 120 {lab=MID_ON}
N 340 120 400 120 {lab=MID_OFF}
C {lab_wire.sym} 370 120 0 0 {name=l11 lab=MID_OFF}

C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 200 0 0 {name=xnandl VDD=VDD VSS=VSS prefix=sg13g2_ }
N -300 180 -60 180 {lab=PRE_LOW}
C {lab_pin.sym} -100 220 0 0 {name=l15 lab=PRE}
N -100 220 -60 220 {lab=PRE}
N 60 200 120 200 {lab=LOW_OFF}
N 120 200 400 200 {lab=LOW_OFF}
C {lab_wire.sym} 120 200 0 0 {name=l9 lab=LOW_OFF}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 440 0 0 {name=xinvl VDD=VDD VSS=VSS prefix=sg13g2_ }
N 120 200 120 440 {lab=LOW_OFF}
N 120 440 160 440 {lab=LOW_OFF}
N 240 440 400 440 {lab=LOW_ON}
C {lab_wire.sym} 320 440 0 0 {name=l16 lab=LOW_ON}
