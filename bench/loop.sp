* Blaquad closed loop: the macro from preset codes, driven and loaded as on chip

* supplies and bias from outside the macro
* The bench's own cells draw from vdd12b, so the supply currents hold the macro alone.
vring vdd25 0 {vdd_ring}
vcore vdd12 0 {vdd}
vbench vdd12b 0 {vdd}
iref vdd12 iref 10u

* preset codes from the logic
vn0 n0 0 {vdd*nsel0}
vn1 n1 0 {vdd*nsel1}
vn2 n2 0 {vdd*nsel2}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vpre pre 0 0
vpreb preb 0 {vdd}
vpre_low pre_low 0 0
vpre_high pre_high 0 0
vpd pd 0 0

* The sequencer enables the pump half a reference period after the first reference edge, so that the feedback
* divider's first count, which starts from the operating point's arbitrary state, never reaches the filter.
* With early=1 the pump is enabled from the operating point on instead.
ven cp_en 0 pwl(0 {vdd*pump*early} {ten} {vdd*pump*early} {ten + 50p} {vdd*pump})

.include macro_loads.sp

* reference through a real driver from vrefsrc, which the bench writes
xref refsrc ref_clk vdd12b 0 reference_driver

* a copy of the reference driver beside the macro, loaded as the detector's input, for the driver's delay
vcopysrc copysrc 0 pulse(0 {vdd} {tcopy} 50p 50p 4.95n 1)
xcopy copysrc ref_copy vdd12b 0 reference_driver
xcopy_load copy_n ref_copy vdd12b 0 sg13g2_inv_1

xtop vdd25 vdd12 0 iref ref_clk clk_i clk_q clk_ib clk_qb n0 n1 n2 b0 b1 b2 cp_en pre preb pre_low pre_high pd
+ blaquad
xloads clk_i clk_q clk_ib clk_qb vdd12b 0 clock_loads

* The dynamic nodes of the divider and converters give the operating point no DC path, so every node gets 10 Gohm
* to ground. On VCTRL that leaks under 0.1 nA, a few microvolts over the run.
.option method=trap rshunt=1e10
