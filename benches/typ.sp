beckonlock all 64 table entries through the decoder: output power, drain efficiency and phase
.include fixture.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

.param slot=20n counter_start=54n

* CONTROLS
* The request counts up from entry 0 after the trim, one entry a slot, a nanosecond
* before each decoder clock edge; it stays at 63 during the trim.
ven en_src 0 {vdd}
ren en_src en 100
vreq5 req5_src 0 pulse({vdd} 0 {counter_start} 100p 100p {32*slot-100p} {64*slot})
vreq4 req4_src 0 pulse({vdd} 0 {counter_start} 100p 100p {16*slot-100p} {32*slot})
vreq3 req3_src 0 pulse({vdd} 0 {counter_start} 100p 100p {8*slot-100p} {16*slot})
vreq2 req2_src 0 pulse({vdd} 0 {counter_start} 100p 100p {4*slot-100p} {8*slot})
vreq1 req1_src 0 pulse({vdd} 0 {counter_start} 100p 100p {2*slot-100p} {4*slot})
vreq0 req0_src 0 pulse({vdd} 0 {counter_start} 100p 100p {slot-100p} {2*slot})
rreq5 req5_src req5 100
rreq4 req4_src req4 100
rreq3 req3_src req3 100
rreq2 req2_src req2 100
rreq1 req1_src req1 100
rreq0 req0_src req0 100

.control
set tstop = 1336n
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
.endc
.include trim_search.spice

.control
set wr_singlescale
set wr_vecnames
wrdata typ.dat v(sec) v(rfin_p) v(rfin_n) i(vddpa)
.endc
.end
