beckonlock block run: every array code at one tail level, for the amplitude table
.include fixture.spice

.param tail=3 slot=10n counter_start=52n

xpa rfin_p rfin_n drn_p drn_n a5 a4 a3 a2 a1 a0 t3 t2 t1 t0 en trim2 trim1 trim0
+ iref vddpa vddd 0 pa_analog

* CONTROLS
* The array bits count up from code 0 after the trim; they all stay high during the
* trim, so it runs at the top code.
va5 a5_src 0 pulse({vdd} 0 {counter_start} {edge} {edge} {32*slot-edge} {64*slot})
va4 a4_src 0 pulse({vdd} 0 {counter_start} {edge} {edge} {16*slot-edge} {32*slot})
va3 a3_src 0 pulse({vdd} 0 {counter_start} {edge} {edge} {8*slot-edge} {16*slot})
va2 a2_src 0 pulse({vdd} 0 {counter_start} {edge} {edge} {4*slot-edge} {8*slot})
va1 a1_src 0 pulse({vdd} 0 {counter_start} {edge} {edge} {2*slot-edge} {4*slot})
va0 a0_src 0 pulse({vdd} 0 {counter_start} {edge} {edge} {slot-edge} {2*slot})
ra5 a5_src a5 100
ra4 a4_src a4 100
ra3 a3_src a3 100
ra2 a2_src a2 100
ra1 a1_src a1 100
ra0 a0_src a0 100
vt3 t3_src 0 {vdd*max(tail-2, 0)}
vt2 t2_src 0 {vdd*max(tail-2, 0)}
vt1 t1_src 0 {vdd*min(max(tail-1, 0), 1)}
vt0 t0_src 0 {vdd*min(tail, 1)}
rt3 t3_src t3 100
rt2 t2_src t2 100
rt1 t1_src t1 100
rt0 t0_src t0 100
ven en_src 0 {vdd}
ren en_src en 100

.control
set tstop = 693n
set gate_p = xpa.gp5
set gate_n = xpa.gn5
.endc
.include trim_search.spice

.control
* One row a code: output amplitude and phase, PA and driver supply currents over the
* last 5 drive periods of its slot.
let phase_arg = 2*pi*fdrive*time
let out_re = v(sec)*cos(phase_arg)
let out_im = v(sec)*sin(phase_arg)
let drive_re = (v(rfin_p) - v(rfin_n))*cos(phase_arg)
let drive_im = (v(rfin_p) - v(rfin_n))*sin(phase_arg)
let code = 0
while code < 64
  let window_stop = 52n + (code + 1)*10n - 0.1n
  let window_start = window_stop - 5/fdrive
  meas tran code_ore integ out_re from=$&window_start to=$&window_stop
  meas tran code_oim integ out_im from=$&window_start to=$&window_stop
  meas tran code_dre integ drive_re from=$&window_start to=$&window_stop
  meas tran code_dim integ drive_im from=$&window_start to=$&window_stop
  meas tran code_ipa avg i(vddpa) from=$&window_start to=$&window_stop
  meas tran code_idd avg i(vddd) from=$&window_start to=$&window_stop
  let amplitude = 2*fdrive/5*sqrt(code_ore^2 + code_oim^2)
  let phase = 180/pi*(ph(code_ore - j(code_oim)) - ph(code_dre - j(code_dim)))
  let ipa = -code_ipa
  let idd = -code_idd
  echo "row $&code $&amplitude $&phase $&ipa $&idd $&supply"
  let code = code + 1
end
.endc
.end
