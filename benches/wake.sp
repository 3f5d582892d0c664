beckonlock wake: one enable of the wake bench, written out by scripts/wake.py
* scripts/wake.py puts the enable and request sources and tstop ahead of this text,
* and runs each of the three enables in its own ngspice process.
.include fixture.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

* CONTROLS
ren en_src en 100
rreq5 req5_src req5 100
rreq4 req4_src req4 100
rreq3 req3_src req3 100
rreq2 req2_src req2 100
rreq1 req1_src req1 100
rreq0 req0_src req0 100

.control
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
save v(en) v(req5) v(req4) v(req0) v(xpa.xanalog.vcasc) v(xpa.xanalog.vtail) v(xpa.xanalog.voscg)
.endc
.include trim_search.spice

.control
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(sec) v(rfin_p) v(rfin_n) v(en) v(req5) v(req4) v(req0) v(xpa.xanalog.vcasc) v(xpa.xanalog.vtail) v(xpa.xanalog.voscg)
.endc
.end
