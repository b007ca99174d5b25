* Blaquad closed loop with behavioural blocks, a design aid for the filter, the preset and the measurement

.param vdd=1.2 ncount=32 fref=100e6
.param kvco=1.0e9 f0=2.8e9 v0=0.55 vctrl0=0.95 icp=55e-6
.param tref=2n tstop=1u
.param flock={ncount*fref}

* reference driver with finite edges
vref refsrc 0 pulse(0 {vdd} {tref} 50p 50p {0.5/fref-50p} {1/fref})
rref refsrc ref 50
cref ref 0 10f

* ring as a phase integrator (cycles on node ph)
bfreq 0 ph i=f0 + kvco*(v(vctrl) - v0)
cph ph 0 1
bring ring 0 v=vdd/2*(1 + tanh(8*sin(2*pi*v(ph))))

* feedback divider
bfb fb 0 v=vdd/2*(1 + tanh(60*sin(2*pi*v(ph)/ncount)))

* phase-frequency detector
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
aone one_d drv
.model drv d_pullup
aup one_d dref null_s rst dup dupb flop
adn one_d dfb null_s rst ddn ddnb flop
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
azero null_s drvz
.model drvz d_pulldown
arst [dup ddn] rstn and2
.model and2 d_and(rise_delay=150p fall_delay=20p)
arstb rstn rst buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
aout [dup ddn] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* charge pump and second-order filter
bcp 0 vctrl i=icp*(v(up) - v(dn))/vdd
r1 vctrl n1 10k
c1 n1 0 20p
c2 vctrl 0 0.65p

* the divider output starts a quarter period before its first rising edge
.ic v(vctrl)={vctrl0} v(n1)={vctrl0} v(ph)={-ncount/4}

.option method=trap
.tran 5p {tstop} 0 5p uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(fb) v(vctrl) v(ring)
.endc
.end
