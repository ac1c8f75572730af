# =============================================================================
# Makefile  Netlists, bench runs and the sign-off check
# =============================================================================
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS    := lna_input lna_split band_switch bias_mirror cascode_lb cascode_hb
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CORNERS  := typ slow slow_cold fast
BAND     ?= lb
CONFIG   := signoff/erraband.toml
PYTHON   ?= python3

MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
NPN_SIZES    := 1 6 8 10
PCELLS       := $(NPN_SIZES:%=build/pcells/npn13G2_nx%.gds)
LAYOUTS      := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/draw.tcl layout/kit.tcl,$(wildcard layout/*.tcl)))

.PHONY: netlists layouts typ corners run-corner check test crossings pex model datasheet clean

# ---- netlists from the schematics ----
netlists: $(NETLISTS)

# The kit's xschemrc reads $PWD, which a make started without a shell may
# lack; without it the project's own symbols are not found.
build/netlists/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	PWD=$(CURDIR) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "error: $@ holds no subcircuit $*"; rm -f $@; exit 1)
	@! grep -q 'IS MISSING' $@ || (echo "error: $@ lacks a symbol"; rm -f $@; exit 1)

# The steering arrays are written from their unit table by a script.
STEER := $(foreach band,lb hb,xschem/steer_$(band).sch xschem/steer_$(band).sym)

$(STEER) &: xschem/steer_array.py
	$(PYTHON) $<

build/netlists/cascode_lb.spice: xschem/steer_lb.sch xschem/steer_lb.sym
build/netlists/cascode_hb.spice: xschem/steer_hb.sch xschem/steer_hb.sym

# ---- drawn cells ----
# npn13G2 comes from the kit's KLayout PCell, since Magic's own npn generator
# draws devices that the kit's DRC deck refuses.
layouts: $(LAYOUTS)

build/pcells/npn13G2_nx%.gds: layout/npn_pcell.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd nx=$* -rd out=$@ -r $<

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/kit.tcl $(PCELLS) layout/rppd_pcells.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || (echo "error: $< wrote no $@"; exit 1)

# ---- one band at one or every corner ----
typ: netlists layouts
	$(MAKE) --no-print-directory run-corner CORNER=typ

corners: netlists layouts
	@for corner in $(CORNERS); do $(MAKE) --no-print-directory run-corner CORNER=$$corner || exit 1; done

RUN = build/signoff/erraband.sim.sp_$(BAND)/spec/sp_$(BAND)/$(CORNER)
OUT = build/results/$(BAND)/$(CORNER)

run-corner:
	signoff sim $(CONFIG) sp_$(BAND) --corner $(CORNER) | tee build/sp_$(BAND)_$(CORNER).txt
	@mkdir -p $(OUT)
	cp $(RUN)/sp_$(BAND).s2p $(RUN)/noise_$(BAND).txt $(OUT)/
	mv build/sp_$(BAND)_$(CORNER).txt $(OUT)/figures.txt
	cells=$$($(PYTHON) -m rf.source $(CONFIG)) && \
	$(PYTHON) -m rf.plot $(OUT)/sp_$(BAND).s2p $(OUT)/noise_$(BAND).txt \
	  "sp_$(BAND), $(CORNER) corner, $$cells" $(OUT)/sp_$(BAND).png
	@echo "results in $(OUT)"

# ---- tests and sign-off ----
test: netlists
	$(PYTHON) -m pytest -q tests

check: netlists layouts test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).verdict.txt; \
	  tail -1 build/$$(basename $$config .toml).verdict.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "== bench figures by corner, drawn core extracted"; \
	$(PYTHON) -m benches.table build/signoff/erraband/spec function codes || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ---- crossings of the supply, temperature and passive ranges ----
# Outside CI. doc/crossings.rst keeps each result, failures too.
crossings: netlists layouts
	signoff run crossings/crossings.toml | tee build/crossings.verdict.txt
	cp build/signoff/crossings/spec/table.md build/crossings.table.md
	@tail -1 build/crossings.verdict.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)'
	@echo "table in build/crossings.table.md"

# ---- extracted IP against its schematic, typical corner, states 0 and 8 ----
# A missed row does not stop the comparison, but a figure that either run
# failed to print does.
PEX_BENCHES := sp_lb sp_hb steps_lb steps_hb

pex: netlists layouts
	@mkdir -p build/pex
	signoff sim $(CONFIG) $(PEX_BENCHES) --corner typ --samples 0 --schematic --out build/pex/schematic \
	  || echo "note: the schematic run missed rows; the table below shows them"
	signoff sim $(CONFIG) $(PEX_BENCHES) --corner typ --samples 0 --out build/pex/extracted \
	  || echo "note: the extracted run missed rows; the table below shows them"
	$(PYTHON) -m benches.pex build/pex/schematic/spec build/pex/extracted/spec

# ---- model against the transistors, one band, corner and gain state ----
CORNER ?= typ
STATE  ?= 0
MODEL   = build/model/$(CORNER)/spec/model/$(CORNER)

model: netlists layouts
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) -m model.plot $(MODEL)/model_$(BAND)_s$(STATE).txt \
	  "model and transistors, $(BAND) mode, state $(STATE), $(CORNER) corner, every cell extracted" \
	  build/model/model_$(BAND)_s$(STATE)_$(CORNER).png
	@grep "_$(BAND)_" $(MODEL)/command.log
	@echo "plot in build/model/model_$(BAND)_s$(STATE)_$(CORNER).png"

# ---- datasheet and README tables from one run ----
# RUN also names the sp folder of run-corner above, so only a RUN given on the
# command line is taken here.
SHEET_RUN = $(if $(filter command line,$(origin RUN)),$(RUN),build/signoff/erraband)
COMMIT   ?= $(shell git rev-parse --short HEAD)

# With no run in the default folder, the sign-off run is made first. Its
# verdict goes into the tables' headers, so a run that ends FAIL is still read.
datasheet:
	@if [ "$(SHEET_RUN)" = build/signoff/erraband ] && [ ! -f $(SHEET_RUN)/report.json ]; then \
	  echo "no sign-off run in $(SHEET_RUN): running signoff run $(CONFIG) first"; \
	  $(MAKE) --no-print-directory netlists layouts || exit 1; \
	  signoff run $(CONFIG) | tee build/erraband.verdict.txt; \
	fi
	$(PYTHON) -m benches.sheet $(SHEET_RUN) $(COMMIT)

clean:
	rm -rf build

# ---- datasheet plots ----
include figures.mk

# ---- gain decoder ----
include logic.mk
include flow.mk
