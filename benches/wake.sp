beckonlock wake: enable to output within 1 dB and 5 degrees, at the top, a middle and the lowest entry
.include fixture.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

* CONTROLS
* After the trim, EN falls for 40 ns three times with the reference still on, and
* rises at 92, 172 and 252 ns with the request at entries 63, 31 and 0. The request
* changes while EN is low. Edges of EN fall between decoder clock edges.
* EN stays high for 40 ns after each rise. The settled window (eight drive periods)
* then starts at least 31 ns after the rise, four times the longest lock recorded
* over the corners (7.8 ns at ss_cold) and about five times that of tt (6.7 ns,
* runs/wake_tt.md), so a lock slower than 31 ns fails the bench.
ven en_src 0 pwl(0 {vdd} 52n {vdd} 52.1n 0 92n 0 92.1n {vdd}
+ 132n {vdd} 132.1n 0 172n 0 172.1n {vdd} 212n {vdd} 212.1n 0 252n 0 252.1n {vdd})
ren en_src en 100
vreq5 req5_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
vreq4 req4_src 0 pwl(0 {vdd} 230n {vdd} 230.1n 0)
vreq3 req3_src 0 pwl(0 {vdd} 230n {vdd} 230.1n 0)
vreq2 req2_src 0 pwl(0 {vdd} 230n {vdd} 230.1n 0)
vreq1 req1_src 0 pwl(0 {vdd} 230n {vdd} 230.1n 0)
vreq0 req0_src 0 pwl(0 {vdd} 230n {vdd} 230.1n 0)
rreq5 req5_src req5 100
rreq4 req4_src req4 100
rreq3 req3_src req3 100
rreq2 req2_src req2 100
rreq1 req1_src req1 100
rreq0 req0_src req0 100

.control
set tstop = 292.2n
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
save v(en) v(req5) v(req4) v(req0)
.endc
.include trim_search.spice

.control
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(sec) v(rfin_p) v(rfin_n) v(en) v(req5) v(req4) v(req0)
.endc
.end
