# ------------------------------------------------------------------------------
# Makefile: netlists, the main job and the tests
# ------------------------------------------------------------------------------
CELLS   := csa_preamp krum_fb crrc_shaper sf_buffer bias_gen ref_tune
NETLIST := $(CELLS:%=build/xschem/%.spice)
FIXTURE := build/fixtures/bias_gen.spice
CONFIGS := $(wildcard signoff/*.toml)
LAYOUTS := $(wildcard layout/*.tcl)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= python3

.PHONY: all setup netlist model channel check test signoff datasheet crossings layout layout-png clean

all: channel

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLIST) $(FIXTURE)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# a leaf's netlist as a plain subcircuit, for the benches of other drawn cells
build/fixtures/%.spice: build/xschem/%.spice
	@mkdir -p build/fixtures
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< >$@

# the behavioural model, compiled for ngspice ([spice] osdi in signoff/dowsefe.toml)
model: build/model/dowsefe.osdi

build/model/dowsefe.osdi: model/dowsefe.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

channel: setup netlist layout model
	signoff sim signoff/dowsefe.toml pulses --corner tt >build/pulses.log || { cat build/pulses.log; exit 1; }
	@cat build/pulses.log
	PYTHONPATH=. $(PYTHON) tools/plot_pulses.py

test: setup
	$(PYTHON) -m pytest -q tests

# the plain check while signoff/pending holds a row not yet met;
# SIGNOFF_FLAGS=--release applies the release bars
SIGNOFF_FLAGS ?=

signoff: setup netlist layout model
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config $(SIGNOFF_FLAGS) || exit 1; \
	done

# drawn cells: each layout/CELL.tcl writes CELL.mag and its device cells into
# build/layout/, emptied first
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for script in $(LAYOUTS); do \
	  cell=$$(basename $$script .tcl); \
	  echo "magic $$script -> build/layout/$$cell.mag"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$$script </dev/null >$$cell.log 2>&1); \
	  if grep -q '^Error\|invalid command\|can.t read' build/layout/$$cell.log || test ! -f build/layout/$$cell.mag; then \
	    cat build/layout/$$cell.log; echo "layout of $$cell failed"; exit 1; fi; \
	done

# pictures of the drawn cells, from the GDS that signoff writes of each .mag
# (its drc group alone is enough); the PNGs are generated files
layout-png: layout
	@for script in $(LAYOUTS); do \
	  cell=$$(basename $$script .tcl); \
	  signoff run signoff/$$cell.toml --only drc >build/layout/$$cell.drc.log 2>&1; \
	  test -f build/signoff/$$cell/cells/$$cell/layout.gds || { cat build/layout/$$cell.drc.log; exit 1; }; \
	  klayout -zz -r tools/plot_layout.py -rd cell=$$cell || exit 1; \
	done

# outside CI: the records too long for CI, on the model with each corner's card
# from a model bench run of the same invocation, into doc/records/;
# RECORDS_FLAGS=--schematic runs every block as schematic while the drawn
# cells lag it
RECORDS_FLAGS ?=
.PHONY: inl-record rate-record
inl-record: setup netlist layout model
	$(PYTHON) tools/records.py inl $(RECORDS_FLAGS)

rate-record: setup netlist layout model
	$(PYTHON) tools/records.py rate $(RECORDS_FLAGS)

# outside CI: each block's shortest bench at the crossings, into doc/crossings.md
crossings: setup netlist layout model
	$(PYTHON) tools/crossings.py

# doc/datasheet.md and its pictures, from the sign-off runs left in build/signoff/
# (generated files); the run is named by how it was started and the commit
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
CHANGED = $(shell git status --porcelain --untracked-files=no -- . ':!doc/datasheet*' 2>/dev/null)
DATASHEET_RUN ?= $(if $(filter true,$(CI)),clean-clone .ci/run,local sign-off run) of commit $(COMMIT)$(if $(CHANGED), with uncommitted changes)

datasheet: setup
	$(PYTHON) tools/datasheet.py --run "$(DATASHEET_RUN)" --require-model

check: test signoff
	@$(MAKE) --no-print-directory datasheet
	@echo "---- signoff/pending ----"; cat signoff/pending

clean:
	rm -rf build
