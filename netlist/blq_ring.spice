* Blaquad ring oscillator: three CML stages with their V-to-I, band level shifters and bias

.subckt blq_ring VCTRL B0 B1 B2 OUTP OUTN IB VDD12 VDD25 VSS

* tail bias and load control
xbias IB VBT VDD25 VSS blq_ringbias
xvtoi VCTRL VPG VBT VDD25 VSS blq_vtoi

* band bits into the ring domain
xlevel0 B0 BH0 VDD12 VDD25 VSS blq_lvlup
xlevel1 B1 BH1 VDD12 VDD25 VSS blq_lvlup
xlevel2 B2 BH2 VDD12 VDD25 VSS blq_lvlup

* ring; stage 3 feeds stage 1 crossed, which gives the odd inversion
xstage1 OUTN OUTP P1 N1 VPG VBT BH0 BH1 BH2 VDD25 VSS blq_ring_stage
xstage2 P1 N1 P2 N2 VPG VBT BH0 BH1 BH2 VDD25 VSS blq_ring_stage
xstage3 P2 N2 OUTP OUTN VPG VBT BH0 BH1 BH2 VDD25 VSS blq_ring_stage

* ring nodes: about 70 um from collectors to the next bases
xcw_p1 P1 VSS cparasitic c=15f
xcw_n1 N1 VSS cparasitic c=15f
xcw_p2 P2 VSS cparasitic c=15f
xcw_n2 N2 VSS cparasitic c=15f
xcw_outp OUTP VSS cparasitic c=15f
xcw_outn OUTN VSS cparasitic c=15f

* lines along the three stages
xcw_vpg VPG VSS cparasitic c=20f
xcw_vbt VBT VSS cparasitic c=20f
xcw_bh0 BH0 VSS cparasitic c=10f
xcw_bh1 BH1 VSS cparasitic c=10f
xcw_bh2 BH2 VSS cparasitic c=10f
xcw_vctrl VCTRL VSS cparasitic c=5f
xcw_ib IB VSS cparasitic c=5f

.ends blq_ring
