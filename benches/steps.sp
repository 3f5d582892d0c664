beckonlock entry steps: one part of the steps bench, written out by scripts/steps.py
* scripts/steps.py puts the part's request sources and tstop ahead of this text, and
* runs each part in its own ngspice process.
.include fixture.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

* CONTROLS
ven en_src 0 {vdd}
ren en_src en 100

.control
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
.endc
.include trim_search.spice

.control
set wr_singlescale
set wr_vecnames
wrdata steps.dat v(sec) v(rfin_p) v(rfin_n)
.endc
.end
