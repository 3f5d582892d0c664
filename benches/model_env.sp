beckonlock envelope model: pa_env behind the decoder, written out by scripts/model.py
* scripts/model.py writes the fitted parameters (params.spice), the request and drive
* phase sources with tstop (stimulus.spice), and compiles pa_env.osdi into the run folder.
.include params.spice
.include stimulus.spice

* DECODER
* amp_ctrl in Icarus through d_cosim, as in pa_top. Its tail thermometer T3..T0 becomes
* the word's A7..A6 again: 0001 is 01, 0011 is 10, 1111 is 11.
.model dec_in adc_bridge(in_low=0.54 in_high=1.26 rise_delay=10p fall_delay=10p)
.model dec_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model dec_vlog d_cosim simulation="ivlng" sim_args=["./amp_ctrl.vvp"]
abridge_in [clk rst_n en req5 req4 req3 req2 req1 req0] [d_clk d_rst_n d_en d_req5 d_req4 d_req3 d_req2 d_req1 d_req0] dec_in
adecoder [d_clk d_rst_n d_en d_req5 d_req4 d_req3 d_req2 d_req1 d_req0]
+ [d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_t3 d_t2 d_t1 d_t0] dec_vlog
abridge_out [d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_t3 d_t2 d_t1 d_t0] [a5 a4 a3 a2 a1 a0 t3 t2 t1 t0] dec_out
ba7 a7 0 v = v(t1)
ba6 a6 0 v = v(t0)*(1.8 - v(t1))/1.8 + v(t2)*v(t1)/1.8

* CLOCK, RESET AND ENABLE
vclk clk 0 pulse(0 1.8 4.95n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 2n 0 2.1n 1.8)
* EN comes from stimulus.spice, so a run can start in power-down.

* MODEL
npa a7 a6 a5 a4 a3 a2 a1 a0 phase en i_out q_out pa_env_fit

.control
pre_osdi pa_env.osdi
set num_threads=1
tran $tstep $tstop 0 $tstep
set wr_singlescale
set wr_vecnames
wrdata env.dat v(i_out) v(q_out)
.endc
.end
