* Blaquad settling run: transistor detector, pump, filter, V-to-I and bias around a behavioural ring and dividers

* supplies and bias from outside the macro
vring vdd25 0 {vdd_ring}
vcore vdd12 0 {vdd}
vbench vdd12b 0 {vdd}
iref vdd12 iref 10u

* preset codes from the logic
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vpre pre 0 0
vpreb preb 0 {vdd}
vpd pd 0 0
ven cp_en 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})

* reference through a real driver
.include macro_loads.sp
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 50p 50p {5n - 50p} 10n)
xref refsrc ref_clk vdd12b 0 reference_driver

* bias, detector, pump and filter as in the macro
xbias iref pd vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias
xpfd ref_clk fb up upb dn dnb vdd12 0 blq_pfd
xcp up upb dn dnb b0 b1 b2 cp_en ib_cp vctrl vdd12 0 blq_cp
xlpf vctrl vmid vlow vhigh pre preb 0 0 vdd12 0 blq_lpf
xcw_up up 0 cparasitic c=5f
xcw_upb upb 0 cparasitic c=5f
xcw_dn dn 0 cparasitic c=5f
xcw_dnb dnb 0 cparasitic c=5f
xcw_fb fb 0 cparasitic c=10f
xcw_vmid vmid 0 cparasitic c=10f
xcw_vlow vlow 0 cparasitic c=10f
xcw_vhigh vhigh 0 cparasitic c=10f
xcw_vctrl vctrl 0 cparasitic c=10f

* the other bias outputs into their next stages
xvbck vbck vbp ib_div pd vdd12 0 blq_vbck
xcw_vbck vbck 0 cparasitic c=5f
xef_load ib_ef ib_ef vdd25 vdd25 sg13_hv_pmos w=10u l=0.5u ng=2

* ring bias and V-to-I as in blq_ring
xringbias ib_ring vbt vdd25 0 blq_ringbias
xvtoi vctrl vpg vbt vdd25 0 blq_vtoi
xcw_ring_vctrl vctrl 0 cparasitic c=5f
xcw_ib ib_ring 0 cparasitic c=5f
xcw_vpg vpg 0 cparasitic c=20f
xcw_vbt vbt 0 cparasitic c=20f

* The six triode loads of the ring stages hang on VPG with drain and source on VDD25, which gives the gate
* capacitance of a load at zero drain-source voltage.
xload1 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload2 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload3 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload4 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload5 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload6 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5

* The three tails hang on VBT. Their collectors go to VDD12, which keeps them forward active without the ring.
xtail1 vdd12b vbt tail_e1 0 npn13G2 Nx=2
xtail2 vdd12b vbt tail_e2 0 npn13G2 Nx=2
xtail3 vdd12b vbt tail_e3 0 npn13G2 Nx=2
xtail_r1 tail_e1 0 0 rppd w=4u l=3.46u b=0
xtail_r2 tail_e2 0 0 rppd w=4u l=3.46u b=0
xtail_r3 tail_e3 0 0 rppd w=4u l=3.46u b=0

* Ring as a phase integrator. Node excess holds the ring's phase in cycles less fring x time, so that it stays
* small and keeps its precision over the run. The frequency is the ring bench's fit against VPG.
* The clamp only keeps the solver's trial values inside the fit, which spans less than 0.5 V of VPG.
bring 0 excess i=f0 + k1*max(-0.5, min(0.5, v(vpg) - vpg0)) + k2*max(-0.5, min(0.5, v(vpg) - vpg0))*max(-0.5, min(0.5, v(vpg) - vpg0)) - fring
cexcess excess 0 1

* the small step: the ring falls behind by small cycles over 1 ns
ismall excess 0 pulse(0 {small * 1e9} {tsmall} 10p 10p {1n - 10p} 1)

* divide-by-2 and the TSPC as one divider by ncount, through a real driver into the detector
bfb fbsrc 0 v=vdd/2*(1 + tanh(sharp*sin(2*pi*(fring*time + v(excess))/ncount)))
rfbsrc fbsrc fbin 100
xfbdrv fb fbin vdd12b 0 sg13g2_buf_2

.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata settle.dat v(ref_clk) v(fb) v(vctrl) v(xlpf.nint) v(vpg) v(excess)
rusage all
.endc
