I/Q quadrature and duty at 1.6 GHz: ring-level clock through blq_quad into loaded outputs
.include ../netlist/blq_quad.spice

.param fin=3.2e9
.param ring_drop=0.2
.param ring_amplitude=0.175

vdd12 vdd12 0 {vdd}
vdd25 vdd25 0 {vdd_ring}
vpd pd 0 0

* ring outputs through their load resistance
vringp sourcep 0 dc {vdd_ring-ring_drop} sin({vdd_ring-ring_drop} {ring_amplitude} {fin} 0 0 0)
vringn sourcen 0 dc {vdd_ring-ring_drop} sin({vdd_ring-ring_drop} {ring_amplitude} {fin} 0 0 180)
rringp sourcep ringp 300
rringn sourcen ringn 300

* bias from outside the macro; the ring and pump outputs of blq_bias get their usual loads
iref vdd12 iref 10u
xbias iref 0 vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias
rring vdd25 ib_ring 40k
rpump vdd12 ib_cp 40k

xquad ringp ringn ib_ef ib_div pd clk_i clk_q clk_ib clk_qb fbclk qtap vdd12 vdd25 0 blq_quad

* next stage outside the macro on every phase
.include macro_loads.sp
xloads clk_i clk_q clk_ib clk_qb vdd12 0 clock_loads

* TSPC clock input
xcfb fbclk 0 cparasitic c=20f

* Tip the divider off its balanced start, as a mismatch would, so that runs without mismatch divide at once.
ikick 0 xquad.ip pwl(0 0 60p 0 90p 20u 150p 20u 180p 0)

* 8 ps steps, 39 an input cycle: against 3.125 ps the two worst samples at tt moved by at most 0.004 deg and
* 0.012 points of duty. KLU gives the same figures as the Sparse solver in 60% of the time.
.option method=trap klu
.control
set num_threads=1
tran 8p 40n
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(clk_i) v(clk_q) v(clk_ib) v(clk_qb)
.endc
.end
