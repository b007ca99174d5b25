* Blaquad's neighbours on chip: the reference driver and the next stage of every clock output

* reference source through 100 ohm into a kit driver and its wire
.subckt reference_driver source out vdd vss
rsource source in 100
xdriver out in vdd vss sg13g2_buf_2
xwire out vss cparasitic c=20f
.ends reference_driver

* 100 fF of wire and an sg13g2_buf_8 on each clock, each buffer with 20 fF of its own wire
.subckt clock_loads clk_i clk_q clk_ib clk_qb vdd vss
xwire_i clk_i vss cparasitic c=100f
xwire_q clk_q vss cparasitic c=100f
xwire_ib clk_ib vss cparasitic c=100f
xwire_qb clk_qb vss cparasitic c=100f
xnext_i next_i clk_i vdd vss sg13g2_buf_8
xnext_q next_q clk_q vdd vss sg13g2_buf_8
xnext_ib next_ib clk_ib vdd vss sg13g2_buf_8
xnext_qb next_qb clk_qb vdd vss sg13g2_buf_8
xwire_next_i next_i vss cparasitic c=20f
xwire_next_q next_q vss cparasitic c=20f
xwire_next_ib next_ib vss cparasitic c=20f
xwire_next_qb next_qb vss cparasitic c=20f
.ends clock_loads
