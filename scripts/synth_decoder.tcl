# yosys -c scripts/synth_decoder.tcl: amp_ctrl mapped onto sky130_fd_sc_hd cells at typical,
# written as JSON for scripts/cells_spice.py.
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [lindex $argv 0]

# Probes, low-power and delay cells are left out.
set dont_use {-dont_use *__probe* -dont_use *__lpflow_* -dont_use *__clkdly* -dont_use *__dlygate*}

read_liberty -lib $liberty
read_slang --top amp_ctrl -I rtl rtl/amp_ctrl.sv
synth -top amp_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# TIE CELLS AND FEEDTHROUGHS
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

stat -liberty $liberty
write_json $output
