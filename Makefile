# pewband: build the netlists from the xschem leaf cells, run the benches and the tests.
# Every bench is a [[bench]] of signoff/pewband.toml, run here through `signoff sim` at one corner;
# signoff supplies the corner's model sections and the cells' netlists.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHD       := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG     := signoff/pewband.toml
CORNER     ?= tt
CELLS      := pfd cp lpf ring div2 divc wcmp bias outdrv
NETLISTS   := $(patsubst %,build/%.spice,$(CELLS))
# xschem wants a .xschem folder in HOME; CI runs with an empty one
XHOME      := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

.PHONY: all netlist kit model test signoff loop loop-full clean bench-% help plots rtl-lint model-tables
all: netlist kit model layout

help:
	@echo "make netlist         netlist every leaf cell of cells/ into build/"
	@echo "make loop            the transistor loop bench loop_tr at tt: fit, model, run A and run B, printing the figures"
	@echo "make loop-full       the whole transistor settling run at CORNER (hours, not in CI), into build/loop_full/CORNER"
	@echo "make test            the measurement scripts' tests, signoff run on signoff/ring.toml and signoff/pewband.toml, then signoff/pending"
	@echo "make bench-NAME      one bench of $(CONFIG) at CORNER (default tt), e.g. make bench-ring"
	@echo "make plots           the committed PNG plots of doc/plots, from fresh bench runs at tt"
	@echo "make model-tables    tests/cases/model_tt.txt, _ss, _ff, _ss_cold from bench model_fit at each corner"
	@echo "make rtl-lint        the control logic through iverilog, yosys and verilator; any warning fails"
	@echo "make model           the loop model's ring (model/ring.va) compiled by openvaf into build/model/ring.osdi"
	@echo "make layout          the drawn ring: Magic runs layout/ring.tcl into build/layout/ring.gds"
	@echo "make layout-plot     doc/plots/ring_layout.png from the layout, through KLayout's Python module"

netlist: $(NETLISTS)

# One leaf cell: cells/NAME.sch (with cells/NAME.sym) to build/NAME.spice, as a .subckt in the symbol's port order.
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem/$* $(XHOME)/.xschem
	@rm -f build/xschem/$*/$*.spice
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem/$* $< >build/xschem/$*/log 2>&1
	@test -s build/xschem/$*/$*.spice || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*/log; exit 1; }
	@! grep -qiE 'error|warning|unconnected|not found|cannot' build/xschem/$*/log || { cat build/xschem/$*/log; exit 1; }
	cp build/xschem/$*/$*.spice $@

# The ADC's load: the kit's clkbuf_4, copied out of the kit's library at build time (not committed).
kit: build/kit/clkbuf_4.spice
build/kit/clkbuf_4.spice: $(SCHD)
	@mkdir -p build/kit
	sed -n '/^\.subckt sky130_fd_sc_hd__clkbuf_4 /,/^\.ends/p' $< >$@
	@grep -q '^\.ends' $@ || { echo "clkbuf_4 not found in $<"; exit 1; }

# The loop model's ring for ngspice, which signoff loads into every run (osdi in pewband.toml's [spice]).
model: build/model/ring.osdi
build/model/ring.osdi: model/ring.va
	@mkdir -p build/model
	openvaf $< -o $@

# While the cells are being built, a bench netlists whichever cells exist; CI's `make test` needs all nine.
bench-%: $(patsubst cells/%.sch,build/%.spice,$(wildcard cells/*.sch)) kit model layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

# The committed plots, each from a fresh bench run at tt (gnuplot).
plots: doc/plots/ring_tuning_tt.png doc/plots/loop_lock_tt.png doc/plots/phase_noise_tt.png
doc/plots/ring_tuning_tt.png: cells/ring.sch cells/bias.sch benches/ring.tcl benches/ring_plot.tcl
	$(MAKE) bench-ring CORNER=tt
	tclsh benches/ring_plot.tcl build/signoff/pewband.sim.ring/spec/ring/tt/tuning.dat

# loop_tr exits non-zero while one of its rows fails (model_agreement); the plot reads the run's own tables,
# which signoff removes before each run, so a failed run can't leave old ones to plot. A finished whole
# transistor run at tt (make loop-full) is plotted in place of run A.
doc/plots/loop_lock_tt.png: benches/loop_tr.tcl benches/loop_plot.tcl blocks/pll_core.spice $(patsubst %,cells/%.sch,$(CELLS))
	-$(MAKE) bench-loop_tr CORNER=tt
	tclsh benches/loop_plot.tcl $@ build/loop_full/tt build/signoff/pewband.sim.loop_tr/spec/loop_tr/tt

# The phase noise by source at tt from a fresh noise bench run. A failed row makes signoff sim exit non-zero,
# so its status is ignored here, and the plot reads the run's own table, which signoff removes before each run.
.PHONY: noise-plot
noise-plot: doc/plots/phase_noise_tt.png
doc/plots/phase_noise_tt.png: benches/noise.tcl benches/noise_budget.py benches/noise_plot.tcl $(patsubst %,cells/%.sch,$(CELLS))
	-$(MAKE) bench-noise CORNER=tt
	tclsh benches/noise_plot.tcl build/signoff/pewband.sim.noise/spec/noise/tt/phase_noise.dat $@

# The loop model's parameter tables in tests/cases, one bench model_fit run a corner (about 3 CPU minutes each).
model-tables: netlist kit
	tclsh tests/cases/gen_model.tcl tt ss ff ss_cold

# The main job: the transistor loop bench at tt, printing its figures.
loop: bench-loop_tr

# The whole transistor settling run at one corner, three to four hours on one core: make loop-full CORNER=ss
loop-full: netlist kit model layout
	signoff extract $(CONFIG) ring
	tclsh benches/loop_tr.tcl full $(CORNER)

# The gate bench's long supply ramps at one corner, outside CI: 1, 10 and 100 us, or the seconds in RAMPS.
# The 100 us ramp takes hours on one core. Each ramp's result is printed as a table row. The ring's extracted
# netlist comes from signoff extract, as in every bench.
.PHONY: gate-ramps
gate-ramps: netlist kit layout
	signoff extract $(CONFIG) ring
	tclsh benches/gate.tcl ramps $(CORNER) $(RAMPS)

# What .ci/run calls: the measurement scripts' own tests, then the whole sign-off run, then the pending list.
test: netlist kit model layout rtl-lint
	tclsh tests/run.tcl
	tclsh tests/ring.tcl
	tclsh tests/dividers.tcl
	tclsh tests/fit.tcl
	tclsh tests/model.tcl
	tclsh tests/loop_tr.tcl
	tclsh tests/clkout.tcl
	tclsh tests/gate.tcl
	tclsh tests/pump.tcl
	tclsh tests/noise.tcl
	tclsh tests/flow.tcl
	$${PYTHON_EXE:-python3} tests/noise.py
	signoff run signoff/ring.toml
	signoff run $(CONFIG)
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# Control logic: rtl/files.f lists the sources in compile order. Each linter fails the target on a non-zero
# exit or on any line it prints (verilator: any %Warning or %Error), so a missing tool fails too.
RTL_FILES := $(shell cat rtl/files.f 2>/dev/null)
rtl-lint: rtl/files.f $(RTL_FILES)
	@mkdir -p build/rtl
	@echo "rtl-lint: iverilog -g2012 -Wall"
	@iverilog -g2012 -Wall -s pewband_ctrl -o build/rtl/lint.vvp -c rtl/files.f >build/rtl/iverilog.log 2>&1; \
	  status=$$?; cat build/rtl/iverilog.log; test $$status -eq 0 && test ! -s build/rtl/iverilog.log
	@echo "rtl-lint: yosys read_slang, check -assert, synth"
	@yosys -q -p "read_slang $(RTL_FILES); hierarchy -top pewband_ctrl; proc; check -assert; synth -top pewband_ctrl" \
	  >build/rtl/yosys.log 2>&1; status=$$?; cat build/rtl/yosys.log; test $$status -eq 0 && test ! -s build/rtl/yosys.log
	@echo "rtl-lint: verilator --lint-only -Wall"
	@verilator --lint-only -Wall --top-module pewband_ctrl -f rtl/files.f >build/rtl/verilator.log 2>&1; \
	  status=$$?; cat build/rtl/verilator.log; test $$status -eq 0 && ! grep -q '%Warning\|%Error' build/rtl/verilator.log
	@echo "rtl-lint: clean"

# The control logic through the stock OpenROAD flow under FLOW_HOME, as bench flow runs it, into build/flow.
# signoff loads the configuration's netlists and model before any bench, so they are built first.
.PHONY: flow
flow: netlist kit model layout
	signoff sim $(CONFIG) flow --corner tt

# The drawn ring: Magic runs layout/ring.tcl on the kit's device generators and writes build/layout/ring.gds,
# which signoff/ring.toml names. The log is checked for the script's closing line, because Magic exits 0 when
# a script stops on an error. layout-plot draws the committed picture with KLayout's Python module (PYTHON_EXE).
.PHONY: layout layout-plot
layout: build/layout/ring.gds
build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/ring.tcl >build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	@grep -q '^ring.tcl: wrote build/layout/ring.gds' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }
	@grep '^ring.tcl: cell' build/layout/magic.log

layout-plot: doc/plots/ring_layout.png
doc/plots/ring_layout.png: build/layout/ring.gds layout/plot_layout.py
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/plot_layout.py $< $@

clean:
	rm -rf build

# The block benches once at each crossing case of benches/crossings.toml, outside CI; CROSSINGS="bias wcmp"
# runs some of them. Results go to build/crossings/results.txt.
.PHONY: crossings
crossings: netlist kit model layout
	tclsh benches/crossings.tcl $(CROSSINGS)
