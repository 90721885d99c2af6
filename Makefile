# sisterpairdriver build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
VENV := .venv
PYTHON := $(VENV)/bin/python

export PDK := ihp-sg13g2
export PDK_ROOT

.PHONY: all netlists venv test signoff stack bench-times clean flow datasheet

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/xschem/$*.log; exit 1; }

venv: $(VENV)/done

# Python environment for the measurement and its tests
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: netlists venv flow
	$(PYTHON) -m pytest -q tests

# signoff builds nothing, so the drawn core and its extraction come first
signoff: netlists venv flow layout layout-extracted
	signoff run signoff/core.toml
	signoff run signoff/sisterpairdriver.toml

flow: build/flow/ctrl.spice

# Route the control logic and netlist it for the analog benches
build/flow/ctrl.spice: rtl/ctrl.sv $(wildcard flow/ctrl/*) sisterpairdriver/flow.py | venv
	$(PYTHON) -m sisterpairdriver.flow --dir build/flow --spice $@

clean:
	rm -rf build

# Datasheet plots and results tables, from the last signoff run
datasheet: venv
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON) scripts/datasheet_tables.py

bench-times:
	python3 scripts/bench_times.py

# The stack bench feeds sizing and the model, and no row reads it, so
# signoff run skips it. One call runs every corner on one extraction.
stack: netlists venv flow layout layout-extracted
	signoff sim signoff/sisterpairdriver.toml stack --corner tt,slow_cold,fast_hot --out build/signoff/stack

include layout/layout.mk
