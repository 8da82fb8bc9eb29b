# nonreciprocal-ring build
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PDK := ihp-sg13g2
export PDK PDK_ROOT FLOW_HOME
SHELL := /bin/bash

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := clock_rx div2 phase_gen driver bank detector decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists cosim venv test signoff clean
.DELETE_ON_ERROR:

all: venv netlists cosim layout extracted gates

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@if grep -q 'IS MISSING' $@; then echo "$@: xschem found no symbol for a device"; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

include mk/cosim.mk
include mk/crossed.mk
include mk/calibration.mk
include mk/layout.mk
include mk/logic.mk
include mk/model.mk
include mk/datasheet.mk
include mk/bonds.mk

cosim: $(COSIM_PRODUCTS)

# PYTHON
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
