# COSQEF build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := cosqef_transconductor cosqef_negative_gm cosqef_q_dac cosqef_cap_bank cosqef_buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := ac noise p1db stability reach tone power startup

.PHONY: all netlist check-generated typical unit test clean

all: typical

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "netlisting $< failed"; cat build/xschem/$*.log; exit 1; }

# check that committed generated files are current
check-generated:
	$(PYTHON) model/inductor.py --check

# trim at typical and print the results
typical: netlist check-generated
	@for bench in $(BENCHES); do \
	  echo "running $$bench at tt"; \
	  signoff sim signoff/cosqef.toml $$bench --corner tt --samples 0 > build/typical_$$bench.log 2>&1 || { cat build/typical_$$bench.log; exit 1; }; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do tail -n +3 build/signoff/cosqef.sim.$$bench/spec/table.md; done

unit: netlist check-generated
	$(PYTHON) -m pytest -v tests

test: unit
	signoff run signoff/cosqef.toml

clean:
	rm -rf build
