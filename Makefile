# majlad: build and results
# every bench and test runs in a virtual environment under build/, because a distribution's own Python
# refuses pip (externally managed); the project's root reaches it through a .pth file with a relative path,
# so that a copy of the tree and its build (a planted fault's) imports its own majlad
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
CELLS := gm_cell cmfb_dda bias_core trim_dac tune_servo buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := function startup stability trimdac noise power offset headroom psrr overload trim drift states thd \
	model gmcell bias_core trim_dac buffer

.PHONY: all setup netlists coefficients coefficients-check layout wireload test filter signoff crossings \
	model-records clean $(BENCHES)

all: netlists

setup: build/python.stamp netlists

build/python.stamp: pyproject.toml
	@mkdir -p $(@D)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy control pytest matplotlib
	site=$$($(PYTHON) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])'); \
	  echo "$$($(PYTHON) -c 'import os, sys; print(os.path.relpath(".", sys.argv[1]))' $$site)" >$$site/majlad-root.pth
	$(PYTHON) -I -c 'import majlad, scipy, control'
	@touch $@

netlists: $(NETLISTS)

# xschem 3.4.7 writes a top-level .subckt line with the symbol's parameter names but
# not their defaults, so the template's values (other than name) replace them here
build/netlist/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile cells/xschemrc \
	  -o $(@D) -N $*.spice.raw $< >build/netlist/$*.log 2>&1
	params=$$(sed -n 's/^template="\(.*\)"$$/\1/p;s/^template="\([^"]*\)".*/\1/p' cells/$*.sym | head -1 \
	  | tr ' ' '\n' | grep -v '^name=' | grep '=' | tr '\n' ' '); \
	awk -v p="$$params" '/^\.subckt /{ n = split(p, kv, " "); line = $$1 " " $$2; \
	  for (i = 3; i <= NF; i++) { keep = 1; for (j = 1; j <= n; j++) if ($$i "=" == substr(kv[j], 1, length($$i) + 1)) keep = 0; \
	  if (keep) line = line " " $$i }; $$0 = line " " p } { print }' $(@D)/$*.spice.raw >$@
	@rm -f $(@D)/$*.spice.raw
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# integ3 drawn by Magic from the kit's generators, and its LVS netlist from the schematics
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/integ3.gds build/lvs/integ3.spice

build/layout/integ3.gds: layout/integ3.tcl
	@mkdir -p $(@D) build/magic-home
	HOME=$(CURDIR)/build/magic-home magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ3.tcl \
	  </dev/null >build/layout/integ3.log 2>&1
	@grep "integ3 magic drc" build/layout/integ3.log
	@test -s $@

# netgen needs plain numbers, and the estimated wiring gives way to the extraction
build/lvs/integ3.spice: build/python.stamp layout/lvs_netlist.py spice/coefficients.spice spice/integ3.spice \
	  build/netlist/gm_cell.spice build/netlist/cmfb_dda.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/lvs_netlist.py spice/coefficients.spice spice/integ3.spice \
	  build/netlist/gm_cell.spice build/netlist/cmfb_dda.spice >$@

# the schematic blocks' estimated wire loads, from integ3's extraction
wireload: setup layout
	signoff extract signoff/integ3.toml --out build/extract/integ3
	$(PYTHON) -m majlad.wireload build/extract/integ3 --out spice/wireload.spice

# PYTHON_EXE is the Python that has the klayout module
PYTHON_EXE ?= python3
doc/integ3-layout.png: build/layout/integ3.gds doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py $< $@ 800

# the datasheet's gm_cell drawing is made by hand and committed, and CI does not remake it. It needs xschem,
# rsvg-convert (librsvg2-bin), ImageMagick's convert and the DejaVu Sans Condensed font. We give xschem's SVG
# export the sheet's area in schematic units, because without a display its full zoom leaves the texts out.
# The condensed font matches the widths xschem assumes for right-aligned text.
GM_CELL_AREA := -60 -220 1170 1230
doc/gm_cell-schematic.png: cells/gm_cell.sch cells/gm_cell.sym cells/xschemrc
	@mkdir -p build/doc build/xschem-home/.xschem
	rm -f build/doc/gm_cell-schematic.svg
	HOME=$(CURDIR)/build/xschem-home xschem -q -x --rcfile cells/xschemrc \
	  --tcl 'set dark_colorscheme 0; set svg_font_name {DejaVu Sans Condensed}' \
	  --command 'xschem print svg $(CURDIR)/build/doc/gm_cell-schematic.svg 1000 1178 $(GM_CELL_AREA)' \
	  cells/gm_cell.sch </dev/null >build/doc/gm_cell-schematic.log 2>&1
	rsvg-convert -w 1000 -b white build/doc/gm_cell-schematic.svg -o build/doc/gm_cell-schematic.png
	convert build/doc/gm_cell-schematic.png -colors 64 -define png:exclude-chunks=date,time \
	  -set comment "made by make doc/gm_cell-schematic.png from cells/gm_cell.sch" PNG8:$@

# the gm_cell sizes and capacitors come from the synthesis
coefficients: build/python.stamp
	$(PYTHON) -m majlad.synthesis --spice spice/coefficients.spice

coefficients-check: build/python.stamp
	@mkdir -p build
	$(PYTHON) -m majlad.synthesis --spice build/coefficients.spice
	diff -u spice/coefficients.spice build/coefficients.spice

test: build/python.stamp
	$(PYTHON) -m pytest -q

# the main job: the whole filter at tt, from power-up, 100 kHz and 2 MHz tones
filter: setup layout
	@echo "whole filter at tt, integ3 extracted: power-up, then 100 kHz and 2 MHz tones, at the nominal"
	@echo "common modes and at the four ends of their ranges (five transient runs, about two minutes)"
	signoff sim signoff/majlad.toml function --corner tt

# one result at one corner: make noise CORNER=slow
$(BENCHES): setup layout
	@echo "bench $@ at $(CORNER)"
	signoff sim signoff/majlad.toml $@ --corner $(CORNER)

signoff: setup layout
	signoff run signoff/majlad.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# the tables land in build/crossings/CORNER/spec/table.md and are recorded in doc/crossings.rst
CROSSINGS := ss_hv_cold ff_lv_hot_rclow ss_lv_hot_rclow_vcm085 ss_hv_hot_rclow_vcm085 \
	ss_lv_cold_rclow ff_hv_cold_rchigh ff_lv_hot_rchigh
CROSSING_BENCHES := function startup stability headroom gmcell bias_core trim_dac buffer
JOBS ?= 4

crossings: setup layout
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossings/$$corner >build/crossings-$$corner.log 2>&1 || status=1; \
	  grep '^row ' build/crossings-$$corner.log; \
	done; exit $$status

# records too long for CI, on the model: drift points and linearity, with the code that the production
# trim picked for each process in the CI run; results in doc/model_records.rst and doc/model-thd.png
TRIM_CODES := tt:16 slow:28 fast:1
TRIM_CODES_FROM := the sign-off run on commit ce5f362
RECORD_LABEL ?= make model-records on commit $(shell git rev-parse --short HEAD)

model-records: setup layout
	@for pair in $(TRIM_CODES); do corner=$${pair%:*}; code=$${pair#*:}; \
	  signoff sim signoff/majlad.toml model --corner $$corner --at temp=-40,27,125 --at vdd=1.62,1.8,1.98 \
	    --at code=$$code --samples 0 -j $(JOBS) --out build/model-records/$$corner \
	    >build/model-records-$$corner.log 2>&1 || exit 1; \
	  signoff sim signoff/majlad.toml model --corner $$corner --at code=$$code --samples 0 -j 1 \
	    --out build/model-records/nominal-$$corner >build/model-records-nominal-$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) model/records.py build/model-records "$(RECORD_LABEL)" "$(TRIM_CODES_FROM)" \
	  doc/model_records.rst doc/model-thd.png

clean:
	rm -rf build
