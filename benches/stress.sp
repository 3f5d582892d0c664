beckonlock device stress: enable, top entry, entry steps, EN falling at three drive phases, trim at 000 and 111
.include fixture.spice
.include ../build/stress_probes.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

* CONTROLS
* After the trim at the top entry: entries 31, 0 and 63 for 20 ns each, then EN falls
* at 112.00, 152.37 and 192.74 ns (a third of a drive period apart) and rises 10 ns
* later, then the trim is forced to 000 at 232 ns and 111 at 252 ns.
ven en_src 0 pwl(0 {vdd} 112n {vdd} 112.1n 0 122n 0 122.1n {vdd} 152.37n {vdd} 152.47n 0
+ 162.37n 0 162.47n {vdd} 192.74n {vdd} 192.84n 0 202.74n 0 202.84n {vdd})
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

.control
set tstop = 272n
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
stop when time = 232n
stop when time = 252n
.endc
.include trim_search.spice

.control
* trim forced to 000, then 111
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
