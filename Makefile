# Kaumix: build, simulate, check.
#   make netlists   SPICE netlists of every xschem schematic, in build/netlist/
#   make sim        the convert bench (whole macro) at typical: the main job
#   make check      what .ci/run runs: unit tests, then signoff on every configuration
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all deps netlists sim iip3 check test clean
all: netlists

netlists: $(NETLISTS)

# biasgen.sch is typed out from the device table in its generator (committed beside it).
xschem/biasgen.sch: xschem/gen_biasgen_dac.py
	python3 xschem/gen_biasgen_dac.py

build/netlist/core.spice: xschem/gm_stage.sch xschem/linearizer.sch xschem/quad.sch

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlist $*.sch > /dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

clean:
	rm -rf build

# The Python packages that the measurement code imports.
deps:
	python3 -m pip install -q --disable-pip-version-check numpy pytest

# The main job: the whole macro converting at typical (the convert bench).
sim: deps netlists
	signoff sim signoff/kaumix.toml convert --corner tt

# Stretch row: two-tone IIP3 at typical.
iip3: deps netlists
	signoff sim signoff/kaumix.toml iip3 --corner tt

test: deps
	python3 -m pytest -q tests

# What CI runs: the unit tests, then signoff on every configuration, then the open items.
check: netlists test
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done
	@echo "== signoff/pending (open items)"; cat signoff/pending
