beckonlock top entry: output power, drain efficiency, phase and drive power after trim
.include fixture.spice

xpa rfin_p rfin_n drn_p drn_n req5 req4 req3 req2 req1 req0 clk rst_n en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_top

.include top_entry.spice
.end
