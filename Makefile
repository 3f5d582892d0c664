PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := drv pa_core bias
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: netlist

netlist: $(NETLISTS)

# xschem can exit 1 with no netlist where HOME has no .xschem, so make the folder first
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# DECODER FOR d_cosim
SC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/amp_ctrl.sv rtl/amp_ctrl_cosim.sv rtl/amp_table.svh

.PHONY: rtl
rtl: build/rtl/amp_ctrl.vvp

build/rtl/amp_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I rtl -s amp_ctrl_cosim -o $@ \
		rtl/amp_ctrl_cosim.sv rtl/amp_ctrl.sv $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v
