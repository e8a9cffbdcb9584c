# Kaumix: build, simulate, check.
#   make netlists   SPICE netlists of every xschem schematic, in build/netlist/
#   make sim        the convert bench (whole macro) at typical: the main job
#   make check      unit tests, then signoff on every configuration (.ci/run runs make sim, then this)
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all deps netlists sim iip3 code8 supply-records trim datasheet model-records check test clean layout layout-png layout-rules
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
	python3 -m pip install -q --disable-pip-version-check numpy pytest klayout matplotlib

# The main job: the whole macro converting at typical (the convert bench), in a folder of its own.
# A bench that simulates the core needs the layout: signoff extracts the core from it and reads its LVS
# netlist, build/netlist/core_lvs.spice (the trim runs the core's leaves, on the schematic).
sim: deps netlists layout
	signoff sim signoff/kaumix.toml convert --corner tt --out build/sim

# Stretch row: two-tone IIP3 at typical.
iip3: deps netlists layout
	signoff sim signoff/kaumix.toml iip3 --corner tt --out build/iip3

# The whole macro at the mid-scale code 8, reported beside the trimmed part's rows (a record, outside CI):
# convert and p1db at code 8 at the three corners, into doc/records/code8.md.
code8: deps netlists layout
	signoff sim signoff/kaumix.toml convert_code8 p1db_code8 --corner tt,slow_cold,fast_hot -j 2 --out build/code8
	python3 -m kaumix.record code8 --runs build/code8/spec --out doc/records/code8.md --commit $$(git rev-parse --short HEAD)

# The supply at the specified drive (RF -3 dBm) at the three corners, for the datasheet (a record, outside CI;
# CI holds the supply at -30 and -8 dBm): doc/records/supply_drive.md.
supply-records: deps netlists layout
	signoff sim signoff/kaumix.toml convert_carrier --corner tt,slow_cold,fast_hot -j 2 --out build/supply_drive
	python3 -m kaumix.record supply_drive --runs build/supply_drive/spec --out doc/records/supply_drive.md --commit $$(git rev-parse --short HEAD)

# The production trim at one corner's process and supply (make trim CORNER=slow_cold; typical by default):
# the binary search of TRIM[3:0] on the SENSE voltage with TEST asserted at 27 C, in ngspice (kaumix/trim.py,
# the trim bench's code); prints the code, the sense voltage at it and the true core current, held at TEMP
# (27 C by default), with no mismatch sample.
CORNER ?= tt
TEMP ?= 27
trim: deps netlists
	signoff sim signoff/kaumix.toml trim --corner $(CORNER) --samples 0 --at temp=$(TEMP) --out build/trim/$(CORNER) -j 1

test: deps
	python3 -m pytest -q tests

# The project's own measure of two of the kit's rules (LU.b, wide-line spacing) and of the mirrored
# return paths on the drawn core; it fails on a violation.
layout-rules: layout
	python3 -m kaumix.layout_rules build/layout/core.gds --cell core --paths build/layout/core_paths.json

# What CI runs: the unit tests, the drawn core and its own rule check, then signoff on every
# configuration, then the open items.
check: netlists layout test layout-rules
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done
	@echo "== signoff/pending (open items)"; cat signoff/pending

# Each block bench once at each crossing of the specification's ranges (tools/corner.sh), tt beside them
# for reference, two runs at a time, outside CI, all on one copy of the netlists (build/blocks/netlist):
# one table in build/crossings.md, the copy's checksums under it.
CROSSING_BENCHES := gm_tb gm_compress_tb quad_tb biasgen_tb ifbuf_off_tb
CROSSINGS := tt slow_cold fast_hot_3v0 pas_wcs_hbt_bcs_cold pas_wcs_hbt_bcs_hot pas_bcs_hbt_wcs_cold pas_bcs_hbt_wcs_hot
.PHONY: crossings
crossings: deps netlists
	@rm -rf build/blocks/netlist && mkdir -p build/blocks && cp -r build/netlist build/blocks/netlist
	@for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do echo "$$b $$c"; done; done | \
	  BLOCKSIM_NETLIST=build/blocks/netlist xargs -P 2 -L 1 sh -c 'mkdir -p build/blocks/$$0.$$1; \
	    tools/blocksim bench/blocks/$$0.sp $$1 > build/blocks/$$0.$$1/blocksim.out 2>&1 \
	    || echo "$$0 at $$1: no figures (build/blocks/$$0.$$1)"'
	@python3 -m kaumix.blocks table --root build/blocks --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) \
	  --out build/crossings.md; status=$$?; \
	  ( echo; echo "netlists (md5):"; cd build/blocks/netlist && md5sum *.spice ) | tee -a build/crossings.md; \
	  exit $$status

# The core netlist for LVS: the schematic's cparasitic wire loads are estimates, not drawn devices.
build/netlist/core_lvs.spice: build/netlist/core.spice
	{ echo "* generated by make from build/netlist/core.spice: the core without its cparasitic wire loads"; \
	  grep -vi ' cparasitic ' $<; } > $@

# The core's layout (KLayout and the kit's PCells) and its return-path list; a small picture of it.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/layout/core.gds build/netlist/core_lvs.spice

build/layout/core.gds: layout/core.py
	$(KLAYOUT) -r layout/core.py

layout-png: build/layout/core.gds
	$(KLAYOUT) -r layout/core.py -rd png=doc/core_layout.png

# The model's records, too long for CI (doc/records/): output P1dB, gain and core current against TRIM
# code at -40, 27 and 85 C (tt), and the compression curve to +5 dBm of input at each corner. The model
# bench runs at each corner and temperature (its block runs, the fits, the model, and the transistors'
# own compression beside it), then kaumix.records runs the model again on the parameters that each
# run fitted.
model-records: deps netlists layout
	signoff sim signoff/kaumix.toml model --corner tt,slow_cold,fast_hot -j 2 --out build/records/corners
	signoff sim signoff/kaumix.toml model --corner tt --at temp=-40,85 -j 2 --out build/records/temps
	python3 -m kaumix.records --out doc/records --runs build/records/corners/spec/model/tt \
	  build/records/corners/spec/model/slow_cold build/records/corners/spec/model/fast_hot \
	  build/records/temps/spec/model/tt_temp_-40.0 build/records/temps/spec/model/tt_temp_85.0

# The datasheet (doc/datasheet.md): its plots doc/ds_*.png and its table, from the sign-off run that
# make check leaves in build/signoff/kaumix, from the model's records in doc/records/, and from the
# trim bench at five temperatures a corner (schematic leaves, no mismatch sample), one folder a corner
# in build/datasheet. kaumix.datasheet fails on any run folder or file that is missing or that
# disagrees with what its run printed.
DATASHEET_CORNERS := tt slow_cold fast_hot
DATASHEET_TEMPS := -40,-10,27,55,85
DATASHEET_RUNS ?= build/signoff/kaumix
DATASHEET_OUT ?= doc
datasheet: deps netlists
	@set -e; for c in $(DATASHEET_CORNERS); do \
	  echo "== trim at $$c, $(DATASHEET_TEMPS) C"; \
	  signoff sim signoff/kaumix.toml trim --corner $$c --at temp=$(DATASHEET_TEMPS) --samples 0 \
	    --out build/datasheet/trim_$$c -j 2; \
	done
	python3 -m kaumix.datasheet --runs $(DATASHEET_RUNS) --extra build/datasheet --out $(DATASHEET_OUT)
	python3 -m kaumix.datasheet --table --runs $(DATASHEET_RUNS) > build/datasheet/table.md.new
	mv build/datasheet/table.md.new build/datasheet/table.md
