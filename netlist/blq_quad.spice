* Blaquad quadrature path: level shifter, divide-by-2, converters and clock outputs

.subckt blq_quad INP INN IB_EF IB_DIV PD CLK_I CLK_Q CLK_IB CLK_QB FBCLK QTAP VDD12 VDD25 VSS

* level shifter and divider
xshift INP INN CKP CKN CKPL CKNL VBCK VBP IB_EF VDD25 VSS blq_lshift
xvbck VBCK VBP IB_DIV PD VDD12 VSS blq_vbck
xdiv CKP CKN CKPL CKNL IP IN QP QN VDD12 VSS blq_div2

* converters: the master latch's gives I and IB from its two outputs, the slave latch's Q and QB
xvcm VCM PD VREF VDD12 VSS blq_s2cbias
xconv_i IP IN CONV_I CONV_IB VDD12 VSS VCM PD blq_s2c
xconv_q QP QN CONV_Q CONV_QB VDD12 VSS VCM PD blq_s2c

* output buffers, each holding its clock at 50% against the shared VREF
xbuf_i CONV_I PD VREF CLK_I VDD12 VSS blq_obuf
xbuf_ib CONV_IB PD VREF CLK_IB VDD12 VSS blq_obuf
xbuf_q CONV_Q PD VREF CLK_Q VDD12 VSS blq_obuf
xbuf_qb CONV_QB PD VREF CLK_QB VDD12 VSS blq_obuf

* FBCLK tap on CLK_I, with an identical tap on each other phase so that all four see one load. The CLK_Q tap feeds
* the ratio prescaler.
xtap_i FBCLK CLK_I VDD12 VSS sg13g2_buf_4
xtap_q QTAP CLK_Q VDD12 VSS sg13g2_buf_4
xtap_ib DUMMY_IB CLK_IB VDD12 VSS sg13g2_buf_4
xtap_qb DUMMY_QB CLK_QB VDD12 VSS sg13g2_buf_4

* wire loads between blocks
xcw_ckp CKP VSS cparasitic c=4f
xcw_ckn CKN VSS cparasitic c=4f
xcw_ckpl CKPL VSS cparasitic c=4f
xcw_cknl CKNL VSS cparasitic c=4f
xcw_vbck VBCK VSS cparasitic c=5f
xcw_vbp VBP VSS cparasitic c=5f
xcw_ip IP VSS cparasitic c=10f
xcw_in IN VSS cparasitic c=10f
xcw_qp QP VSS cparasitic c=10f
xcw_qn QN VSS cparasitic c=10f
xcw_vcm VCM VSS cparasitic c=10f
xcw_vref VREF VSS cparasitic c=10f
xcw_conv_i CONV_I VSS cparasitic c=5f
xcw_conv_ib CONV_IB VSS cparasitic c=5f
xcw_conv_q CONV_Q VSS cparasitic c=5f
xcw_conv_qb CONV_QB VSS cparasitic c=5f
xcw_clk_i CLK_I VSS cparasitic c=10f
xcw_clk_ib CLK_IB VSS cparasitic c=10f
xcw_clk_q CLK_Q VSS cparasitic c=10f
xcw_clk_qb CLK_QB VSS cparasitic c=10f
xcw_qtap QTAP VSS cparasitic c=10f
xcw_dummy_ib DUMMY_IB VSS cparasitic c=10f
xcw_dummy_qb DUMMY_QB VSS cparasitic c=10f
.ends blq_quad
