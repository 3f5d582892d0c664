* Bench fixture shared by the PA benches: supplies, drive, clock, reference,
* transformer and load. Each bench adds the PA instance (xpa) and its controls.

.include ../spice/pa_top.spice
.include ../spice/xfmr.spice

.param f0=900e6 period={1/f0} edge=100p

* SUPPLIES
vddpa vddpa 0 {vdd}
vddd vddd 0 {vdd}

* DRIVE
* Complementary 0-to-vdd squares behind 50 ohm; phase rides on these edges.
vrf_p rf_p_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vrf_n rf_n_src 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rrf_p rf_p_src rfin_p 50
rrf_n rf_n_src rfin_n 50

* DECODER CLOCK
* 100 MHz, rising edges at 5 ns + k 10 ns.
vclk clk_src 0 pulse(0 {vdd} 4.95n {edge} {edge} {5n-edge} 10n)
rclk clk_src clk 100

* REFERENCE
* 100 uA from a PMOS mirror on a supply of its own, so the pin sees a real compliance
* and its current (viref) can be counted apart. It stays on in power-down.
vref_sup ref_sup 0 {vdd}
iref_set iref_gate 0 100u
xref_diode iref_gate iref_gate ref_sup ref_sup sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=15 as=15 pd=110 ps=110
xref_out iref_src iref_gate ref_sup ref_sup sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=15 as=15 pd=110 ps=110
viref iref_src iref 0

* DECODER RESET AND TRIM
* Reset is released before the first clock edge. The trim pins start at the middle
* code (100); the trim search alters vtrim2..vtrim0.
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_n 100
vtrim2 trim2_src 0 {vdd}
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* LOAD
* The transformer's impedance level (scale against 6.301 nH a half), turns ratio and
* secondary MIM side (um) are parameters, so make xfmr-sweep can set them with --at.
* Scaling every primary element keeps Q 8, and the secondary keeps Q 12 at 900 MHz.
* The defaults equal spice/xfmr.spice's.
.param xfmr_scale=0.6 xfmr_turns=2.0 xfmr_cside=41.0
.param xfmr_lhalf={6.301n*xfmr_scale} xfmr_lsec={3*xfmr_lhalf/xfmr_turns**2}
xout drn_p drn_n vddpa sec 0 xfmr lhalf={xfmr_lhalf} rhalf={6.782*xfmr_scale} lbypass={16n*xfmr_scale}
+ lsec={xfmr_lsec} rsec={6.2831853*900e6*xfmr_lsec/12} cside={xfmr_cside}
rload sec 0 50
