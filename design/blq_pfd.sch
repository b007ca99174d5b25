v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -640 -300 0 0 {name=p_ref lab=REF}
C {ipin.sym} -640 300 0 0 {name=p_fb lab=FB}
C {opin.sym} 1340 -300 0 0 {name=p_up lab=UP}
C {opin.sym} 1340 -460 0 0 {name=p_upb lab=UPB}
C {opin.sym} 1340 300 0 0 {name=p_dn lab=DN}
C {opin.sym} 1340 460 0 0 {name=p_dnb lab=DNB}
C {iopin.sym} -640 -660 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -640 660 0 0 {name=p_vss lab=VSS}
T {Tri-state NAND PFD on rising edges. UP and DN leave the latches at full width: no pulse shrink, so no dead zone.} -660 -760 0 0 0.26 0.26 {}
T {Wire loads: 2f on local nets, 5f on the ports.} -660 -720 0 0 0.2 0.2 {}
N -640 -300 -480 -300 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -440 -300 0 0 {name=xin_ref VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_pr/cap_cpara.sym} -560 -270 0 0 {name=Cw_ref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -560 -240 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -260 -300 0 0 {name=xup_set VDD=VDD VSS=VSS prefix=sg13g2_ }
N -400 -300 -360 -300 {}
N -360 -300 -360 -320 {}
N -360 -320 -320 -320 {}
C {sg13g2_pr/cap_cpara.sym} -380 -270 0 0 {name=Cw_ref_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -380 -240 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -40 -400 0 0 {name=xup_hold VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 160 -440 0 0 {name=xup_clear VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 360 -300 0 0 {name=xup_out VDD=VDD VSS=VSS prefix=sg13g2_ }
N -200 -300 -160 -300 {}
N -160 -420 -160 -60 {}
N -160 -420 -100 -420 {}
N -160 -340 300 -340 {}
N -160 -60 60 -60 {}
C {sg13g2_pr/cap_cpara.sym} -120 -310 0 0 {name=Cw_up_set model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -120 -280 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 -400 40 -400 {}
N 40 -460 40 -20 {}
N 40 -460 100 -460 {}
N 40 -300 300 -300 {}
N 40 -20 60 -20 {}
C {sg13g2_pr/cap_cpara.sym} 240 -270 0 0 {name=Cw_up_hold model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 -240 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 220 -440 240 -440 {}
N 240 -440 240 -500 {}
N 240 -500 -120 -500 {}
N -120 -500 -120 -380 {}
N -120 -380 -100 -380 {}
N 240 -470 280 -470 {}
C {sg13g2_pr/cap_cpara.sym} 280 -440 0 0 {name=Cw_up_clear model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 -410 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 680 -260 300 -260 {}
N 680 -540 80 -540 {}
N 80 -540 80 -420 {}
N 80 -420 100 -420 {}
N 420 -300 440 -300 {lab=up_n}
N 440 -300 440 -210 {lab=up_n}
N 440 -210 -340 -210 {lab=up_n}
N -340 -210 -340 -280 {lab=up_n}
N -340 -280 -320 -280 {lab=up_n}
N 440 -300 700 -300 {lab=up_n}
C {sg13g2_pr/cap_cpara.sym} 640 -270 0 0 {name=Cw_up_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 -240 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 -300 0 0 {name=l7 sig_type=std_logic lab=up_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 740 -300 0 0 {name=xup_pulse VDD=VDD VSS=VSS prefix=sg13g2_ }
N 780 -300 820 -300 {}
N 820 -300 900 -300 {}
C {sg13g2_pr/cap_cpara.sym} 860 -270 0 0 {name=Cw_up_pulse model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -240 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 940 -300 0 0 {name=xup_buffer VDD=VDD VSS=VSS prefix=sg13g2_ }
N 980 -300 1060 -300 {}
C {sg13g2_pr/cap_cpara.sym} 1020 -270 0 0 {name=Cw_up_buffer model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1020 -240 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 -300 0 0 {name=xup_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1140 -300 1340 -300 {}
C {sg13g2_pr/cap_cpara.sym} 1280 -270 0 0 {name=Cw_up model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 -240 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 820 -300 820 -400 {}
N 820 -400 900 -400 {}
N 900 -400 1080 -400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -430 0 0 {name=Mup_pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -430 0 0 {name=Mup_pass_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -430 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -430 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -430 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 900 -460 1080 -460 {}
N 1080 -460 1140 -460 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -430 0 0 {name=Cw_up_pass model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 -400 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1180 -460 0 0 {name=xup_drive_n VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1220 -460 1340 -460 {}
C {sg13g2_pr/cap_cpara.sym} 1280 -430 0 0 {name=Cw_upb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum, always on: matches the buffer's delay} 860 -520 0 0 0.16 0.16 {}
T {x2 for the pump's gates} 1070 -360 0 0 0.16 0.16 {}
N -640 300 -480 300 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -440 300 0 0 {name=xin_fb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_pr/cap_cpara.sym} -560 330 0 0 {name=Cw_fb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -560 360 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -260 300 0 0 {name=xdn_set VDD=VDD VSS=VSS prefix=sg13g2_ }
N -400 300 -360 300 {}
N -360 300 -360 280 {}
N -360 280 -320 280 {}
C {sg13g2_pr/cap_cpara.sym} -380 330 0 0 {name=Cw_fb_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -380 360 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -40 400 0 0 {name=xdn_hold VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 160 440 0 0 {name=xdn_clear VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 360 300 0 0 {name=xdn_out VDD=VDD VSS=VSS prefix=sg13g2_ }
N -200 300 -160 300 {}
N -160 380 -160 20 {}
N -160 380 -100 380 {}
N -160 260 300 260 {}
N -160 20 60 20 {}
C {sg13g2_pr/cap_cpara.sym} -120 290 0 0 {name=Cw_dn_set model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -120 320 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 20 400 40 400 {}
N 40 420 40 60 {}
N 40 420 100 420 {}
N 40 300 300 300 {}
N 40 60 60 60 {}
C {sg13g2_pr/cap_cpara.sym} 240 330 0 0 {name=Cw_dn_hold model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 360 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 220 440 240 440 {}
N 240 440 240 500 {}
N 240 500 -120 500 {}
N -120 500 -120 420 {}
N -120 420 -100 420 {}
N 240 470 280 470 {}
C {sg13g2_pr/cap_cpara.sym} 280 500 0 0 {name=Cw_dn_clear model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 680 340 300 340 {}
N 680 580 80 580 {}
N 80 580 80 460 {}
N 80 460 100 460 {}
N 420 300 440 300 {lab=dn_n}
N 440 300 440 210 {lab=dn_n}
N 440 210 -340 210 {lab=dn_n}
N -340 210 -340 320 {lab=dn_n}
N -340 320 -320 320 {lab=dn_n}
N 440 300 700 300 {lab=dn_n}
C {sg13g2_pr/cap_cpara.sym} 640 330 0 0 {name=Cw_dn_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 360 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 300 0 0 {name=l23 sig_type=std_logic lab=dn_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 740 300 0 0 {name=xdn_pulse VDD=VDD VSS=VSS prefix=sg13g2_ }
N 780 300 820 300 {}
N 820 300 900 300 {}
C {sg13g2_pr/cap_cpara.sym} 860 330 0 0 {name=Cw_dn_pulse model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 940 300 0 0 {name=xdn_buffer VDD=VDD VSS=VSS prefix=sg13g2_ }
N 980 300 1060 300 {}
C {sg13g2_pr/cap_cpara.sym} 1020 330 0 0 {name=Cw_dn_buffer model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 300 0 0 {name=xdn_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1140 300 1340 300 {}
C {sg13g2_pr/cap_cpara.sym} 1280 330 0 0 {name=Cw_dn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 360 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 820 300 820 400 {}
N 820 400 900 400 {}
N 900 400 1080 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 430 0 0 {name=Mdn_pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 430 0 0 {name=Mdn_pass_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 430 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 900 460 1080 460 {}
N 1080 460 1140 460 {}
C {sg13g2_pr/cap_cpara.sym} 1120 490 0 0 {name=Cw_dn_pass model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 520 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1180 460 0 0 {name=xdn_drive_n VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1220 460 1340 460 {}
C {sg13g2_pr/cap_cpara.sym} 1280 490 0 0 {name=Cw_dnb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 520 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {minimum, always on: matches the buffer's delay} 860 490 0 0 0.16 0.16 {}
T {x2 for the pump's gates} 1070 240 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 120 0 0 0 {name=xreset VDD=VDD VSS=VSS prefix=sg13g2_ }
N 180 0 200 0 {}
C {sg13g2_pr/cap_cpara.sym} 190 30 0 0 {name=Cw_reset_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 190 60 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 240 0 0 0 {name=xdelay_drive VDD=VDD VSS=VSS prefix=sg13g2_ }
T {x2: low drive resistance} 200 -50 0 0 0.16 0.16 {}
N 280 0 360 0 {}
C {sg13g2_pr/cap_cpara.sym} 310 30 0 0 {name=Cw_reset model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 310 60 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 360 30 0 0 {name=Rdelay w=0.5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1.2k: a small trim, the gate capacitor sets the pulse} 380 -40 0 0 0.16 0.16 {}
N 360 60 360 100 {}
N 360 100 580 100 {}
N 400 100 400 150 {}
N 400 150 420 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 150 0 0 {name=Mdelay l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 120 460 180 {}
C {lab_pin.sym} 460 120 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {1u/1u gate capacitor: Cox follows the corner} 480 160 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 530 130 0 0 {name=Cw_reset_ramp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 530 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 620 100 0 0 {name=xdelay_sense VDD=VDD VSS=VSS prefix=sg13g2_ }
N 660 100 680 100 {}
N 680 -540 680 580 {}
N 680 40 720 40 {}
C {sg13g2_pr/cap_cpara.sym} 720 70 0 0 {name=Cw_reset_late_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {reset when both latches are set} -60 60 0 0 0.16 0.16 {}
