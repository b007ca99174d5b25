* Blaquad analog macro: ring PLL with DSCL quadrature divider

.subckt blaquad VDD25 VDD12 VSS IREF REF_CLK CLK_I CLK_Q CLK_IB CLK_QB N0 N1 N2 B0 B1 B2 CP_EN PRE PREB PRE_LOW PRE_HIGH
+ PD

* bias
xbias IREF PD VMID VLOW VHIGH IB_RING IB_EF IB_DIV IB_CP VDD12 VDD25 VSS blq_bias

* phase detector, pump and filter
xpfd REF_CLK FB UP UPB DN DNB VDD12 VSS blq_pfd
xcp UP UPB DN DNB B0 B1 B2 CP_EN IB_CP VCTRL VDD12 VSS blq_cp
xlpf VCTRL VMID VLOW VHIGH PRE PREB PRE_LOW PRE_HIGH VDD12 VSS blq_lpf

* ring and quadrature clock path
xring VCTRL B0 B1 B2 RINGP RINGN IB_RING VDD12 VDD25 VSS blq_ring
xquad RINGP RINGN IB_EF IB_DIV PD CLK_I CLK_Q CLK_IB CLK_QB FBCLK QTAP VDD12 VDD25 VSS blq_quad

* feedback divider, and the ring divided by 32 for the logic's ratio check, which leaves out the TSPC
xtspc FBCLK N0 N1 N2 FB VDD12 VSS blq_tspc
xratio QTAP RCK VDD12 VSS blq_ratio

* wire loads between blocks
xcw_up UP VSS cparasitic c=5f
xcw_upb UPB VSS cparasitic c=5f
xcw_dn DN VSS cparasitic c=5f
xcw_dnb DNB VSS cparasitic c=5f
xcw_fb FB VSS cparasitic c=10f
xcw_rck RCK VSS cparasitic c=15f
xcw_fbclk FBCLK VSS cparasitic c=10f
xcw_ringp RINGP VSS cparasitic c=10f
xcw_ringn RINGN VSS cparasitic c=10f
xcw_vmid VMID VSS cparasitic c=10f
xcw_vlow VLOW VSS cparasitic c=10f
xcw_vhigh VHIGH VSS cparasitic c=10f
xcw_vctrl VCTRL VSS cparasitic c=10f
.ends blaquad
