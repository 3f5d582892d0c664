beckonlock device stress: trim forced to 000 and to 111 at the top entry
.include fixture.spice
.include ../build/stress_probes.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

* CONTROLS
* Top entry throughout. After the trim search the code is forced to 000 at 52 ns and to
* 111 at 72 ns.
ven en_src 0 {vdd}
ren en_src en 100
vreq5 req5 0 {vdd}
vreq4 req4 0 {vdd}
vreq3 req3 0 {vdd}
vreq2 req2 0 {vdd}
vreq1 req1 0 {vdd}
vreq0 req0 0 {vdd}

* The run starts from a DC point with the drive stopped and EN high, which the
* conditions of use exclude, so the first 5 ns are neither kept nor judged.
.control
set tstop = 92n
set save_from = 5n
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
stop when time = 52n
stop when time = 72n
.endc
.include trim_search.spice

.control
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
resume
alter vtrim2 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim0 dc = $&supply
resume
write stress.raw $stress_nodes
.endc
.end
