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

# The driver and the bias as plain subcircuits, which signoff/core.toml includes around the
# drawn core (xschem writes a top-level netlist with its .subckt line commented out)
SUBCKTS := build/subckt/drv.spice build/subckt/bias.spice
netlist: $(SUBCKTS)

build/subckt/%.spice: build/xschem/%.spice
	@mkdir -p build/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

# DECODER FOR d_cosim
SC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/amp_ctrl.sv rtl/amp_ctrl_cosim.sv rtl/amp_table.svh

.PHONY: rtl
rtl: build/rtl/amp_ctrl.vvp

build/rtl/amp_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I rtl -s amp_ctrl_cosim -o $@ \
		rtl/amp_ctrl_cosim.sv rtl/amp_ctrl.sv $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v

# The decoder's testbench and reset test, outside signoff (logs in build/logic)
.PHONY: logic
logic:
	python3 scripts/logic.py

# DECODER AS KIT CELLS
# drive and pdown simulate amp_ctrl as its synthesised sky130_fd_sc_hd cells, so that its supply
# current counts (spice/pa_top_cells.spice).
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: decoder
decoder: build/decoder/amp_ctrl.spice

build/decoder/amp_ctrl.json: rtl/amp_ctrl.sv rtl/amp_table.svh scripts/synth_decoder.tcl
	@mkdir -p build/decoder
	yosys -q -l build/decoder/synth.log -c scripts/synth_decoder.tcl -- $@

build/decoder/amp_ctrl.spice: build/decoder/amp_ctrl.json scripts/cells_spice.py
	python3 scripts/cells_spice.py $< amp_ctrl $(KIT_SPICE) $@

# DECODER THROUGH ORFS
# The stock flow for sky130hd in build/flow, then OpenSTA at both Liberty corners (about 2
# minutes on two cores); the bench flow runs the same script in its own folder.
.PHONY: flow
flow:
	flow/run.sh build/flow

# STRESS PROBES
# The PA's stress benches share one list, since each instantiates pa_top as xpa.
build/stress_probes.spice: $(NETLISTS) spice/pa_top.spice benches/stress.sp scripts/stress.py
	python3 scripts/stress.py probes $@

build/stress_drv_probes.spice: $(NETLISTS) benches/stress_drv.sp scripts/stress.py
	python3 scripts/stress.py probes $@ benches/stress_drv.sp

netlist: build/stress_probes.spice build/stress_drv_probes.spice

# TARGETS
CORNERS ?= tt
SIM := signoff sim signoff/beckonlock.toml

.PHONY: all table typ wake test plots

all: packages netlist rtl decoder core-layout extracted

# The Python packages that the scripts import, once for each change of requirements.txt
.PHONY: packages
packages: build/packages.stamp

build/packages.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Every code and tail level at tt, then the table's entries checked and repaired at the
# other corners and at SAMPLES mismatch samples at tt; JOBS block runs at once
SAMPLES ?= 4
JOBS ?= 2
table: netlist
	python3 scripts/make_table.py $(CORNERS) --samples $(SAMPLES) --jobs $(JOBS)

# Every table entry at typical, 1336 ns at 5 ps (about 30 minutes of CPU); the result goes to runs/
typ: all
	$(SIM) typ --corner tt > build/typ_tt.sim.txt
	cp build/signoff/beckonlock.sim.typ/spec/typ/tt/post.log runs/typ_tt.txt
	cat runs/typ_tt.txt

wake: all
	$(SIM) wake --corner tt | grep -E 't_lock'

# Both configurations side by side where there are cores for it: the core's needs only its
# four extracted top runs, its DRC, LVS and fault, and ends in a few minutes, so the main one
# takes every core. More jobs than cores made the run slower, since steps and wake run their
# parts side by side. Each keeps its own report and exit status.
test: all
	python3 -m pytest -q tests
	@cores=$$(nproc); mkdir -p build; \
	if [ $$cores -ge 6 ]; then \
	    signoff run -j $$cores signoff/beckonlock.toml > build/beckonlock.signoff.txt 2>&1 & pid=$$!; \
	    signoff run -j 2 signoff/core.toml > build/core.signoff.txt 2>&1; core=$$?; \
	    wait $$pid; main=$$?; \
	else \
	    signoff run signoff/beckonlock.toml > build/beckonlock.signoff.txt 2>&1; main=$$?; \
	    signoff run signoff/core.toml > build/core.signoff.txt 2>&1; core=$$?; \
	fi; \
	cat build/core.signoff.txt build/beckonlock.signoff.txt; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	test $$core -eq 0 && test $$main -eq 0

# Datasheet plots from the last top run at tt and runs/typ_tt.txt
plots:
	$(SIM) top --corner tt > /dev/null
	python3 scripts/plots.py drains entries

# The envelope model at tt: the model bench's block runs, fit, 64-entry sweep and 64-QAM with and
# without predistortion (about 8 minutes), then its plots
.PHONY: evm
evm: all
	$(SIM) model --corner tt --samples 0 > build/evm.sim.txt
	grep -h -E "^(evm_before_pct|evm_pct|mono_step_db|ampm_deg|model_err_db|k_min) = " build/signoff/beckonlock.sim.model/spec/model/tt/command.log
	python3 scripts/plots.py evm

# The wake at the top entry at tt for the datasheet (about 7 minutes of wall time)
.PHONY: wake-plot datasheet
wake-plot: all
	$(SIM) wake --corner tt | grep -E 't_lock'
	python3 scripts/plots.py wake

# doc/datasheet.md from the last signoff run's reports of both configurations, signoff/pending
# and runs/; it runs no simulation
datasheet:
	python3 scripts/datasheet.py

# Transformer sweep of top at tt (impedance level, turns, secondary MIM), 27 runs of about 50 s; the result goes to runs/
.PHONY: xfmr-sweep
xfmr-sweep: all
	python3 scripts/xfmr_sweep.py > runs/xfmr_sweep.txt
	cat runs/xfmr_sweep.txt

# Short benches at the crossed corners, about 10 core-minutes; the figures go to runs/crossed_corners.md
.PHONY: crossed
crossed: all
	signoff sim benches/crossed.toml postart top pdown -j 4 --out build/crossed | tee build/crossed.txt

# DRAWN CORE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: core-layout pex

core-layout: build/layout/pa_core.gds

# Magic can stop on a script error with nothing written, so the old GDS goes first
build/layout/pa_core.gds: layout/pa_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl < /dev/null > build/layout/pa_core.log
	@test -s $@

# The core's extraction, then its parallel fingers merged into multi-finger devices, which
# both configurations simulate (about 1000 MOSFETs become about 60, with every capacitance kept)
.PHONY: extracted
extracted: build/extracted/pa_core_merged.spice

build/extracted/pa_core_merged.spice: build/layout/pa_core.gds build/xschem/pa_core.spice scripts/merge_fingers.py
	rm -f build/extracted/pa_core.spice $@
	signoff extract signoff/core.toml -D core_extracted= pa_core
	python3 scripts/merge_fingers.py build/extracted/pa_core.spice $@

# The top bench at tt around the extracted core
pex: all
	signoff sim signoff/core.toml top --corner tt
