# ------------------------------------------------------------------------------
# Makefile: netlists, the main job and the tests
# ------------------------------------------------------------------------------
CELLS   := csa_preamp krum_fb crrc_shaper sf_buffer bias_gen ref_tune
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON  ?= python3

.PHONY: all setup netlist channel check test signoff clean

all: channel

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLIST)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

channel: setup netlist
	signoff sim signoff/dowsefe.toml pulses --corner tt >build/pulses.log || { cat build/pulses.log; exit 1; }
	@cat build/pulses.log
	PYTHONPATH=. $(PYTHON) tools/plot_pulses.py

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlist
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

check: test signoff
	@echo "---- signoff/pending ----"; cat signoff/pending

clean:
	rm -rf build
