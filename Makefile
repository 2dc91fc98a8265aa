# maglatchlib build, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT
export PDK := ihp-sg13g2

VENV := build/venv
VENV_STAMP := $(VENV)/.installed
PYTHON := $(VENV)/bin/python
PIP := $(VENV)/bin/pip --disable-pip-version-check

# Set xschem's batch options
# xschem writes the top as a .subckt only with top_is_subckt set. Runs that
# start together need the undo buffer in memory, or some exit with no netlist.
XSCHEMRC := xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

SCHEMATICS ?= xschem/primitives.sch
TOP_SCHEMATICS := $(sort xschem/latch.sch xschem/pulse_gen.sch $(SCHEMATICS))
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(TOP_SCHEMATICS))

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists layouts check-layout signoff test venv clean hand-model buffer-study \
	offset-compare offset-long flip-long flip-check energy-step foot-junction

all: build check-layout signoff

build: netlists layouts

netlists: $(NETLISTS)

venv: $(VENV_STAMP)

# Make the test venv
# The editable install builds with a setuptools that pip fetches, since the
# machine's Python has setuptools without the wheel package it needs.
$(VENV_STAMP): pyproject.toml
	@echo "venv: making $(VENV) from $(PYTHON_EXE)"
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PIP) install --quiet pytest
	$(PIP) install --quiet -e .
	touch $@

$(HOME)/.xschem:
	mkdir -p $@

# Netlist one top schematic
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | $(HOME)/.xschem
	@echo "netlist: $< -> $@"
	@mkdir -p $(@D)
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl '$(XSCHEM_TCL)' -o $(@D) $< </dev/null
	@if [ ! -s $@ ]; then echo "netlist: error: xschem wrote no netlist $@" >&2; exit 1; fi
	@if ! grep -q -i -E '^\.subckt $* +[^ ]' $@; then echo "netlist: error: $@ has no .subckt $* line with ports" >&2; exit 1; fi

# Write every layout afresh
layouts: $(VENV_STAMP)
	@echo "layouts: writing build/gds"
	rm -rf build/gds
	$(PYTHON) -m maglatchlib.build build/gds

# Check the end dummies and guard rings of every built cell
check-layout: layouts
	$(PYTHON) -m maglatchlib.layoutcheck build/gds/*.gds

# Run each sign-off configuration
signoff: build
	@if [ -z "$(SIGNOFF_CONFIGS)" ]; then echo "signoff: error: no configuration in signoff/" >&2; exit 1; fi
	@mkdir -p build
	@failed=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff: $$config -> build/signoff-$$name.txt"; \
		if ! signoff run $$config 2>&1 | tee build/signoff-$$name.txt; then failed="$$failed $$name"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: error: failed:$$failed" >&2; exit 1; fi; \
	echo "signoff: every configuration exited 0"

# Run the unit tests
# pytest exits 5 when it collects nothing, which counts as a failure here.
test: netlists $(VENV_STAMP)
	@echo "test: pytest on tests/"
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: error: pytest collected no tests" >&2; fi; \
	exit $$status

# Compare the hand model with the extracted latch
# The tables go to doc/hand_model_table.rst, which the study report includes.
hand-model: build
	signoff extract signoff/latch.toml latch
	$(PYTHON) -m maglatchlib.hand_compare build/extracted/latch.spice --workers $$(nproc) --folder build/hand_model --table doc/hand_model_table.rst

# Study the first buffer stage on the extracted latch
# The tables go to doc/latch_buffer_study_table.rst, which the study report includes.
buffer-study: build
	signoff extract signoff/latch.toml latch
	$(PYTHON) -m maglatchlib.buffer_study build/extracted/latch.spice --workers $$(nproc) --folder build/buffer_study --table doc/latch_buffer_study_table.rst

# Run the latch's benches with F's junctions at its drawn diffusion, outside CI
# The tables go to doc/latch_foot_junction_table.rst.
foot-junction: build
	signoff extract signoff/latch.toml latch
	$(PYTHON) -m maglatchlib.foot_junction build/extracted/latch.spice --layout build/gds/latch.gds --folder build/foot_junction \
		--workers 2 --table doc/latch_foot_junction_table.rst

# Hold the offset bench against the full-length search on seeds 1 to 30
offset-compare: build
	signoff extract signoff/latch.toml latch
	$(PYTHON) -m maglatchlib.offset_compare build/extracted/latch.spice --samples 30 --workers $$(nproc) --folder build/offset_compare

# Hold the energy bench at its CI step against a 2 ps step at the five corners
energy-step: build
	signoff extract signoff/latch.toml latch
	$(PYTHON) -m maglatchlib.energy_step build/extracted/latch.spice --workers 2 --folder build/energy_step

# Run the offset rows' long form on seeds 1 to 300
offset-long: build
	signoff sim signoff/latch.toml offset --samples 300 2>&1 | tee build/offset-long.txt

# Run the flip bench's long form at the five corners, outside signoff
# Its seeds are offset from CI's, and each corner's figures go to build/flip-long/CORNER.txt.
FLIP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

flip-long: build
	signoff extract signoff/latch.toml latch
	@mkdir -p build/flip-long
	printf '%s\n' $(FLIP_CORNERS) | xargs -P $$(nproc) -I CORNER sh -c \
		'$(PYTHON) -m maglatchlib.flip --netlist build/extracted/latch.spice --corner CORNER --form long \
		--folder build/flip-long > build/flip-long/CORNER.txt'
	@for corner in $(FLIP_CORNERS); do echo "flip-long: $$corner"; grep -E '^(noise|pilot|p_zero|decisions|cpu)' build/flip-long/$$corner.txt; done

# Hold early-stopped decisions against the full strobe at tt and ss_hot
flip-check: build
	signoff extract signoff/latch.toml latch
	@mkdir -p build/flip-check
	printf '%s\n' tt ss_hot | xargs -P 2 -I CORNER sh -c \
		'$(PYTHON) -m maglatchlib.flip --netlist build/extracted/latch.spice --corner CORNER --check 300 \
		--folder build/flip-check > build/flip-check/CORNER.txt'
	@for corner in tt ss_hot; do echo "flip-check: $$corner"; cat build/flip-check/$$corner.txt; done

clean:
	rm -rf build maglatchlib.egg-info .pytest_cache
