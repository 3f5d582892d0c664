beckonlock device stress: EN falling and rising at three drive phases at the top entry, then the step from full tail to tail 0
.include fixture.spice
.include ../build/stress_probes.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

* CONTROLS
* After the trim at the top entry, EN falls at 52.00, 82.37 and 112.74 ns (a third of a
* drive period apart) and rises 10 ns after each fall. The request then drops to entry 0
* (A = 000001, tail off) for the decoder clock at 135 ns.
ven en_src 0 pwl(0 {vdd} 52n {vdd} 52.1n 0 62n 0 62.1n {vdd} 82.37n {vdd} 82.47n 0
+ 92.37n 0 92.47n {vdd} 112.74n {vdd} 112.84n 0 122.74n 0 122.84n {vdd})
ren en_src en 100
vreq req_src 0 pwl(0 {vdd} 132n {vdd} 132.1n 0)
rreq5 req_src req5 100
rreq4 req_src req4 100
rreq3 req_src req3 100
rreq2 req_src req2 100
rreq1 req_src req1 100
rreq0 req_src req0 100

* The run starts from a DC point with the drive stopped and EN high, which the
* conditions of use exclude, so the first 5 ns are neither kept nor judged.
.control
set tstop = 150n
set save_from = 5n
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
.endc
.include trim_search.spice

.control
write stress.raw $stress_nodes
.endc
.end
