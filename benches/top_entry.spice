* Controls and figures of the top entry, shared by top and drive. The bench adds the
* fixture and the PA instance (xpa).

* CONTROLS
* Top entry (63), enable from the start, reset released before the first clock.
ven en_src 0 {vdd}
ren en_src en 100
vreq5 req5 0 {vdd}
vreq4 req4 0 {vdd}
vreq3 req3 0 {vdd}
vreq2 req2 0 {vdd}
vreq1 req1 0 {vdd}
vreq0 req0 0 {vdd}

* 10 ps gives the 5 ps figures within 0.002 dB and 0.03 % of drain efficiency (tt, ss_hot
* and ff_hot) in about half the time.
.control
set tstop = 75n
set trim_step = 10p
set gate_p = xpa.xanalog.gp5
set gate_n = xpa.xanalog.gn5
.endc
.include trim_search.spice

.control
* Pout, DE and phase over 20 drive periods after the trim has settled
let window_start = 52n
let window_stop = window_start + 20/fdrive
let phase_arg = 2*pi*fdrive*time
let out_re = v(sec)*cos(phase_arg)
let out_im = v(sec)*sin(phase_arg)
let drive_re = (v(rfin_p) - v(rfin_n))*cos(phase_arg)
let drive_im = (v(rfin_p) - v(rfin_n))*sin(phase_arg)
meas tran top_ore integ out_re from=$&window_start to=$&window_stop
meas tran top_oim integ out_im from=$&window_start to=$&window_stop
meas tran top_dre integ drive_re from=$&window_start to=$&window_stop
meas tran top_dim integ drive_im from=$&window_start to=$&window_stop
meas tran top_ipa avg i(vddpa) from=$&window_start to=$&window_stop
meas tran top_idd avg i(vddd) from=$&window_start to=$&window_stop
meas tran top_iref avg i(viref) from=$&window_start to=$&window_stop
let span = window_stop - window_start
let out_amplitude = 2/span*sqrt(top_ore^2 + top_oim^2)
let pout_w = out_amplitude^2/(2*50)
let pout_dbm = 10*log10(pout_w/1m)
let de_pct = 100*pout_w/(-supply*top_ipa)
let phase_deg = 180/pi*(ph(top_ore - j(top_oim)) - ph(top_dre - j(top_dim)))
let phase_deg = phase_deg - 360*floor((phase_deg + 180)/360)
* VDDD's power (driver and bias, and in drive the decoder's cells), with the reference
* pin's current at the supply
let pdrv_mw = 1e3*supply*(top_iref - top_idd)
print pout_dbm de_pct phase_deg trim_code pdrv_mw

* drain waveforms for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata drains.dat v(drn_p) v(drn_n) v(xpa.xanalog.gp5) v(xpa.xanalog.gn5)
.endc
