beckonlock drive power: driver, decoder and bias supply at the top entry, decoder as its kit cells
.include fixture.spice
.include ../spice/pa_top_cells.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top_cells

.control
save i(v.xpa.vdecoder)
.endc
.include top_entry.spice

.control
* The decoder's share, within pdrv_mw
meas tran drive_idecoder avg i(v.xpa.vdecoder) from=$&window_start to=$&window_stop
let pdecoder_mw = 1e3*supply*drive_idecoder
print pdecoder_mw
.endc
.end
