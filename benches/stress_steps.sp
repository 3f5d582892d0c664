beckonlock device stress: entry steps from the top entry down to entries 31 and 0 and back to the top
.include fixture.spice
.include ../build/stress_probes.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

* CONTROLS
* After the trim at the top entry: entries 31 (tail 1 unit), 0 (tail off) and 63 (full
* tail) for 20 ns each, loaded at the decoder clocks of 55, 75 and 95 ns.
ven en_src 0 {vdd}
ren en_src en 100
vreq5 req5_src 0 pwl(0 {vdd} 52n {vdd} 52.1n 0 92n 0 92.1n {vdd})
vreq4 req4_src 0 pwl(0 {vdd} 72n {vdd} 72.1n 0 92n 0 92.1n {vdd})
vreq3 req3_src 0 pwl(0 {vdd} 72n {vdd} 72.1n 0 92n 0 92.1n {vdd})
vreq2 req2_src 0 pwl(0 {vdd} 72n {vdd} 72.1n 0 92n 0 92.1n {vdd})
vreq1 req1_src 0 pwl(0 {vdd} 72n {vdd} 72.1n 0 92n 0 92.1n {vdd})
vreq0 req0_src 0 pwl(0 {vdd} 72n {vdd} 72.1n 0 92n 0 92.1n {vdd})
rreq5 req5_src req5 100
rreq4 req4_src req4 100
rreq3 req3_src req3 100
rreq2 req2_src req2 100
rreq1 req1_src req1 100
rreq0 req0_src req0 100

* The run starts from a DC point with the drive stopped and EN high, which the
* conditions of use exclude, so the first 5 ns are neither kept nor judged.
.control
set tstop = 112n
set save_from = 5n
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
.endc
.include trim_search.spice

.control
write stress.raw $stress_nodes
.endc
.end
