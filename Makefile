# COSQEF build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := cosqef_transconductor cosqef_negative_gm cosqef_q_dac cosqef_cap_bank cosqef_buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := ac noise p1db stability reach tone power startup model
CORE_LEAVES := cosqef_transconductor cosqef_negative_gm cosqef_q_dac cosqef_cap_bank
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
COSIM := build/cosqef_ctrl_cosim.vvp
PYTHON_EXE ?= python3
PLOT_RUNS ?= $(addprefix build/signoff/cosqef.sim.,ac p1db reach)
JOBS ?= $(shell nproc)
START := $(shell date +%s)

# tools for each goal
TOOLS_typical := xschem iverilog vvp verilator klayout ngspice signoff python3 $(PYTHON)
TOOLS_all := $(TOOLS_typical)
TOOLS_netlist := xschem
TOOLS_cosim := iverilog
TOOLS_check-generated := $(PYTHON)
TOOLS_core-netlist := xschem
TOOLS_core-extracted := xschem klayout signoff $(PYTHON)
TOOLS_layout := klayout
TOOLS_plot := klayout $(PYTHON_EXE)
TOOLS_wide-space := klayout $(PYTHON_EXE)
TOOLS_plots := $(PYTHON)
TOOLS_records := $(TOOLS_typical)
TOOLS_tail-need := xschem klayout ngspice signoff $(PYTHON)
TOOLS_logic := iverilog vvp verilator $(PYTHON)
TOOLS_flow := yosys openroad $(PYTHON)
TOOLS_unit := xschem iverilog $(PYTHON)
TOOLS_test := $(TOOLS_typical) yosys openroad
KIT_GOALS := all typical netlist core-netlist core-extracted layout plot wide-space records tail-need flow unit test
FLOW_GOALS := flow test

# stop before the first step when the kit or a tool is missing
# Without this check xschem runs with an empty rcfile path and fails far from the cause.
GOALS := $(or $(MAKECMDGOALS),all)
MISSING_TOOLS := $(strip $(foreach tool,$(sort $(foreach goal,$(GOALS),$(TOOLS_$(goal)))),$(if $(shell command -v $(tool) || true),,$(tool))))
ifneq ($(filter $(KIT_GOALS),$(GOALS)),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set, and it must name the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc),)
$(error no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT))
endif
endif
ifneq ($(filter $(FLOW_GOALS),$(GOALS)),)
ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
$(error no OpenROAD-flow-scripts Makefile under FLOW_HOME=$(FLOW_HOME))
endif
endif
ifneq ($(MISSING_TOOLS),)
$(error missing tool: $(MISSING_TOOLS))
endif

.PHONY: all netlist cosim check-generated typical unit test clean layout core-netlist core-extracted plot plots records tail-need logic flow antenna density wide-space

all: typical

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "netlisting $< failed"; cat build/xschem/$*.log; exit 1; }

# control logic for the tone bench's d_cosim
cosim: $(COSIM)

$(COSIM): rtl/cosqef_ctrl_cosim.sv rtl/cosqef_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s cosqef_ctrl_cosim $^

# core netlist for LVS: the hand-written core and its four leaves
core-netlist: build/cosqef_core.spice

build/cosqef_core.spice: spice/cosqef_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	cat $^ > $@

# the core's netlist for simulation: Magic's extraction with parallel fingers merged
core-extracted: layout core-netlist
	signoff extract layout/extract.toml cosqef_core
	$(PYTHON) layout/merge_fingers.py build/extracted/cosqef_core.spice build/gds/cosqef_core.devices build/cosqef_core_merged.spice

# drawn core, rebuilt every time because a planted fault patches its script
layout:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=build/gds/cosqef_core.gds -r layout/core.py

# the kit's antenna deck on the drawn core, which signoff's drawn checks leave out
antenna: layout
	$(PYTHON) layout/kit_deck.py antenna build/gds/cosqef_core.gds build/antenna

# the kit's density deck on the drawn core, once; chip-level fill closes its misses
density: layout
	$(PYTHON) layout/kit_deck.py density build/gds/cosqef_core.gds build/density

# the kit's space beside wide metal, which the kit's deck reads only beside a narrow line
wide-space: layout
	$(PYTHON_EXE) layout/wide_space.py build/gds/cosqef_core.gds

plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/cosqef_core.gds doc/cosqef_core_layout.png

# datasheet plots from signoff's folders, by default those of signoff sim
# After signoff run, give its folder instead: make plots PLOT_RUNS=build/signoff/cosqef
plots:
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

# check that committed generated files are current
check-generated:
	$(PYTHON) model/inductor.py --check

# trim at typical and print every bench's rows, with make's wall time
# signoff sim exits 1 for a missed row as well as for a failed run, so typical.py reads
# the table, the values and the run logs of all the benches to tell them apart.
typical: netlist cosim check-generated core-extracted
	@echo "running $(BENCHES) at tt on $(JOBS) cores"
	@signoff sim signoff/cosqef.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typical \
	  > build/typical.log 2>&1; echo $$? > build/typical.status
	@$(PYTHON) benches/typical.py $(BENCHES) 2> build/typical.error || { cat build/typical.log build/typical.error; exit 1; }
	@echo "make took $$(( $$(date +%s) - $(START) )) s of wall time"

# two-tone and adjacent-channel records on the model, written to doc/records.rst
# A failed corner is written into the record, so the runs may fail without stopping make.
records: netlist core-extracted
	-signoff sim signoff/cosqef.toml model --samples 0 -j 5
	-signoff sim signoff/cosqef.toml p1db --corner tt --samples 0
	$(PYTHON) model/records.py build/signoff/cosqef.sim.model/spec/model build/signoff/cosqef.sim.p1db/spec/values.csv doc/records.rst

# negative-gm tail for loaded Q 30 at tank Q 6, 7.8 and 9 in every case, then the table
# It takes several minutes, so neither make nor make test runs it.
tail-need: netlist check-generated core-extracted
	signoff sim benches/tail_need.toml tail_need --samples 0 -j $(JOBS) --out build/signoff/tail_need
	$(PYTHON) benches/tail_need.py --table build/signoff/tail_need/spec/tail_need
	@echo "make took $$(( $$(date +%s) - $(START) )) s of wall time"

# trim register testbenches in Icarus and Verilator
logic:
	$(PYTHON) tb/run_logic.py

# trim register through the OpenROAD flow
flow:
	$(PYTHON) flow/run.py

unit: netlist cosim check-generated
	$(PYTHON) -m pytest -v tests

test: unit core-extracted
	$(PYTHON) layout/kit_deck.py antenna build/gds/cosqef_core.gds build/antenna
	$(PYTHON_EXE) layout/wide_space.py build/gds/cosqef_core.gds
	signoff run signoff/cosqef_core.toml
	signoff run signoff/cosqef_core_rc.toml
	signoff run signoff/cosqef.toml
	signoff run signoff/cosqef_crossings.toml

clean:
	rm -rf build
