kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "pout_top"
figure = "top.pout_dbm"
min = 12
unit = "dBm"
about = "Output power into 50 ohm at the top table entry, after trim (extracted core)"

[[spec]]
name = "pout_typ"
figure = "top.pout_dbm"
min = 14
max = 16
unit = "dBm"
corners = ["tt"]
about = "Output power at the top table entry at typical, about 15 dBm (main function, typical alone)"

[[spec]]
name = "powerdown"
figure = "pdown.i_pd_ua"
max = 10
unit = "uA"
corners = ["ff_hot"]
about = "Power-down current from all supplies, drive and decoder clock running, decoder as its synthesised cells"

[[spec]]
name = "stress"
figure = "stress.v_margin_v"
min = 0
unit = "V"
corners = ["ff_hot"]
about = "Smallest margin of any device voltage to its rating over enable, top entry and entry steps at 1.98 V"

[[spec]]
name = "evm"
figure = "model.evm_pct"
max = 4
unit = "%"
corners = ["tt"]
about = "64-QAM at 5 MSym/s, rms EVM after static AM-AM and AM-PM lookup predistortion (model)"
