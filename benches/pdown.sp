beckonlock power-down current: all supplies and the reference pin, drive and clock running, decoder as its kit cells
.include fixture.spice
.include ../spice/pa_top_cells.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top_cells

* CONTROLS
* EN low from the operating point with the top entry requested. No trim runs, because
* the tank is idle; the trim pins sit at the middle code.
ven en_src 0 0
ren en_src en 100
vreq5 req5 0 {vdd}
vreq4 req4 0 {vdd}
vreq3 req3 0 {vdd}
vreq2 req2 0 {vdd}
vreq1 req1 0 {vdd}
vreq0 req0 0 {vdd}

.control
save i(vddpa) i(vddd) i(viref) i(v.xpa.vdecoder)
* 10 ps gives the 5 ps figure within 2 % (1.362 against 1.340 uA at ff_hot) in two thirds of the time
tran 10p 60n 0 10p
* Mean over 20 ns after the state is known, whole clock periods
meas tran pd_ipa avg i(vddpa) from=40n to=60n
meas tran pd_idd avg i(vddd) from=40n to=60n
meas tran pd_iref avg i(viref) from=40n to=60n
meas tran pd_idecoder avg i(v.xpa.vdecoder) from=40n to=60n
let i_pd_ua = 1e6*(pd_iref - pd_ipa - pd_idd)
* The decoder's share, within i_pd_ua
let i_decoder_ua = 1e6*pd_idecoder
print i_pd_ua i_decoder_ua
.endc
.end
