# hamsff: double-height low-voltage master-slave flip-flops for sky130A.
#   make       build every cell and view from source, write lef/, lib/, reports/, the release
#   make test  build what the checks need, then run every check ("N passed, N failed")
#   make dist  the release folder build/dist/hamsff/ (gds, lef, lib, verilog, spice, tcl)
#
# Incremental: a second `make` with nothing changed does nothing.  A cell is a folder
# cells/<cell>/ with a <cell>.definition.tcl; touching one cell rebuilds its views, its
# gate (Magic DRC between taps and in the array, netgen LVS) and what uses them.  A cell
# that fails its gate stops `make` before lef/ or lib/ is touched.  Committed views
# (lef/, lib/, README) are written only when their content changes, so nothing
# downstream re-runs for an identical copy.  Tool output goes to build/logs/.
SHELL := /bin/bash
.DELETE_ON_ERROR:
# no file is an intermediate to delete (a cell's stamps stay, so it is rebuilt only when its sources change)
.SECONDARY:
.SUFFIXES:
MAKEFLAGS += --no-print-directory
.DEFAULT_GOAL := all

CELLS   := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.definition.tcl))))
DEFS    := $(foreach c,$(CELLS),cells/$c/$c.definition.tcl)
SPICES  := $(foreach c,$(CELLS),cells/$c/$c.spice)
MODELS  := $(foreach c,$(CELLS),cells/$c/$c.v)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
SHARED  ?= ../shared
LOGS    := build/logs
# a step with a banner, its output in a log, progress, and the log's tail on failure
RUN     := tclsh scripts/progress.tcl
INSTALL := tclsh scripts/install_if_changed.tcl
TOOLS   := magic netgen klayout ngspice iverilog vvp tclsh openroad sta yosys python3 git
LIBSRC  := layout/hamsff_layout.tcl tech/hamsff_tech.tcl cells/cells.tcl scripts/build_cell.tcl scripts/extract.tcl scripts/parasitics.tcl scripts/maglef.tcl
GATESRC := scripts/gate_cell.tcl scripts/testbeds.tcl scripts/drc_magic.tcl scripts/lvs.sh scripts/lvs_setup.tcl
# the kit's flip-flops the benches compare with (see kit references below)
KIT_REFS  := $(shell echo 'source tech/hamsff_tech.tcl; puts $$hamsff::kit_references' | tclsh)
KIT_GDS   := $(shell echo 'source tech/hamsff_tech.tcl; puts [hamsff::kit_file gds]' | tclsh)
KIT_SPICE := $(shell echo 'source tech/hamsff_tech.tcl; puts [hamsff::kit_file spice]' | tclsh)
KIT_NETLISTS := $(foreach k,$(KIT_REFS),build/kit/$k/$k_rc.spice)
# "3/6": a cell's place in the list, for the banners
cell_no = $$(printf '%s\n' $(CELLS) | grep -nx '$1' | cut -d: -f1)/$(words $(CELLS))

.PHONY: all test test-build env references cells views testbeds kit-references reports dist summary readme clean
# Fragments of other concerns add their targets to EXTRA_ALL (make) and EXTRA_TEST (make test).
EXTRA_ALL  :=
EXTRA_TEST :=
-include bench/bench.mk char/char.mk flow/flow.mk pex/pex.mk

# Stages run one after another, each in its own make, so that a stage sees the files the
# one before it wrote (lef/ and lib/ keep their time stamps when their content is the same).
ALL_STAGES  := references views reports $(EXTRA_ALL) dist readme
TEST_STAGES := views $(EXTRA_TEST) dist
all: env
	@for s in $(ALL_STAGES); do $(MAKE) -s $$s || exit 1; done
	@tclsh scripts/summary.tcl make $(CELLS)

# make test: every build stage is tried (-k) and its outcome recorded; the checks run
# whatever happened, and report a build step that failed by name (tests/check_build.tcl).
test: env
	@mkdir -p $(LOGS); rm -f build/test_stages.txt
	@for s in $(TEST_STAGES); do \
	    if $(MAKE) -s -k $$s; then echo "$$s ok" >> build/test_stages.txt; \
	    else echo "$$s failed" >> build/test_stages.txt; echo "[test] build stage $$s failed; the checks run anyway"; fi; \
	done
	@echo "[test] checks: $(words $(CELLS)) cells (log $(LOGS)/tests.log)"
	@tclsh tests/run_tests.tcl $(CELLS) 2>&1 | tee $(LOGS)/tests.log | tclsh scripts/test_filter.tcl; echo $${PIPESTATUS[0]} > build/tests_rc.txt
	@tclsh scripts/summary.tcl test $(CELLS)
	@tail -1 $(LOGS)/tests.log; exit $$(cat build/tests_rc.txt)

# Every tool and the kit checked up front; each missing one named on its own line.
env:
	@ok=1; \
	for t in $(TOOLS); do command -v $$t >/dev/null || { echo "hamsff: tool not found on PATH: $$t"; ok=0; }; done; \
	[ -n "$(PDK_ROOT)" ] || { echo "hamsff: PDK_ROOT is not set (it must hold sky130A)"; ok=0; }; \
	[ -z "$(PDK_ROOT)" ] || [ -f "$(MAGICRC)" ] || { echo "hamsff: no sky130A under PDK_ROOT=$(PDK_ROOT) (looked for $(MAGICRC))"; ok=0; }; \
	[ -n "$(FLOW_HOME)" ] && [ -d "$(FLOW_HOME)/platforms/sky130hd" ] || { echo "hamsff: FLOW_HOME must point at OpenROAD-flow-scripts' flow/ (platforms/sky130hd is read by the block flow)"; ok=0; }; \
	[ $$ok = 1 ] || exit 1
	@bash scripts/install_deps.sh

# Papers: docs/references/ mirrors $(SHARED)/references when that folder exists (they are
# committed; a paper no longer there is removed).
references:
	@if [ -d $(SHARED)/references ]; then for f in $(SHARED)/references/*; do \
	    $(INSTALL) $$f docs/references/$$(basename $$f); done; \
	    for f in docs/references/*; do [ -e $(SHARED)/references/$$(basename $$f) ] || { rm -f $$f; echo "removed $$f"; }; done; fi

# ---- cells ---------------------------------------------------------------------------
# A cell: layout script -> mag, gds, facts, LEF, maglef; extracted LVS, C and R+C netlists.
.SECONDEXPANSION:
build/stamps/%.cell: cells/$$*/$$*.tcl cells/$$*/$$*.definition.tcl $(LIBSRC)
	@$(RUN) cells "$*: build, maglef, extract $(call cell_no,$*)" $(LOGS)/cells/$*.log -- sh -c \
	    '$(MAGIC) scripts/build_cell.tcl $* && $(MAGIC) scripts/maglef.tcl build/cells/$* $* && $(MAGIC) scripts/extract.tcl build/cells/$* $*'
	@mkdir -p $(@D); touch $@
# The gate: Magic drc(full) between taps and in the array, LVS against the schematic.
build/stamps/%.ok: build/stamps/%.cell cells/$$*/$$*.spice $(GATESRC)
	@$(RUN) gate "$*: Magic DRC (taps, array), LVS $(call cell_no,$*)" $(LOGS)/gate/$*.log -- tclsh scripts/gate_cell.tcl $*
	@touch $@
# Committed LEF, copied only from a cell that passed its gate, and only when it changed.
build/stamps/%.lef: build/stamps/%.ok
	@$(INSTALL) build/cells/$*/$*.lef lef/$*.lef
	@touch $@
cells: $(CELLS:%=build/stamps/%.ok)

# The abutment of every pair of cells (checked by make test).
build/stamps/testbeds: $(CELLS:%=build/stamps/%.ok) scripts/testbeds.tcl
	@$(RUN) cells "testbeds: every pair of cells abutted" $(LOGS)/testbeds.log -- $(MAGIC) scripts/testbeds.tcl $(CELLS)
	@touch $@
testbeds: build/stamps/testbeds

build/stamps/site.lef: tech/hamsff_tech.tcl scripts/write_site_lef.tcl
	@mkdir -p build/tmp $(@D)
	@tclsh scripts/write_site_lef.tcl build/tmp/hamsff_site.lef
	@$(INSTALL) build/tmp/hamsff_site.lef lef/hamsff_site.lef
	@touch $@
views: $(CELLS:%=build/stamps/%.lef) build/stamps/site.lef testbeds kit-references

# ---- kit references ----------------------------------------------------------------------
# The kit's flip-flops the benches compare with (hamsff::kit_references): read from the kit's
# GDS and extracted by scripts/extract.tcl with the commands and netlist kinds of the hamsff
# cells, then LVS against the kit's own netlist.  Nothing of the kit is committed.
build/stamps/kit_%.ok: scripts/extract.tcl scripts/parasitics.tcl scripts/lvs.sh scripts/lvs_setup.tcl tech/hamsff_tech.tcl
	@mkdir -p build/kit/$* $(@D)
	@$(RUN) cells "kit reference $*: extract from the kit's GDS, LVS against the kit's netlist" $(LOGS)/kit/$*.log -- sh -c \
	    '$(MAGIC) scripts/extract.tcl build/kit/$* $* $(KIT_GDS) $(KIT_SPICE) && bash scripts/lvs.sh build/kit/$*/$*_lvs.spice $(KIT_SPICE) $* build/kit/$*/lvs.rpt'
	@touch $@
kit-references: $(KIT_REFS:%=build/stamps/kit_%.ok)

# ---- reports on the cells ----------------------------------------------------------------
reports/cells.md: $(CELLS:%=build/stamps/%.ok) $(SPICES) $(DEFS) scripts/report_cells.tcl scripts/cell_png.py scripts/originality.py $(KIT_GDS)
	@$(RUN) reports "cells.md: sizes, transistor counts, originality, pictures" $(LOGS)/report_cells.log -- \
	    sh -c 'tclsh scripts/report_cells.tcl $(CELLS) > $@.tmp'
	@mv $@.tmp $@
# a bench: stale by content (scripts/content_digest.tcl), like the toggle bench's reports
DEVICES_IN := -ngspice -tech corners sim/device_choice.tcl study/study.tcl study/roles.tcl bench/common.tcl bench/toggle.tcl bench/fo4.tcl sim/spice_common.tcl
reports/devices.md: sim/device_choice.tcl study/study.tcl study/roles.tcl bench/common.tcl bench/toggle.tcl bench/fo4.tcl sim/spice_common.tcl tech/hamsff_tech.tcl
	@if $(DIGEST) fresh devices $(DEVICES_IN); then touch $@; else \
	    $(RUN) reports "devices.md: device choice bench" $(LOGS)/devices.log -- sh -c \
	    '{ echo "# Device choice bench (sim/device_choice.tcl: subthreshold n/p balance per flavour and length, every study corner)"; echo; tclsh sim/device_choice.tcl build/devices; } > $@.tmp' && \
	    mv $@.tmp $@ && $(DIGEST) record devices $(DEVICES_IN); fi
reports: reports/cells.md reports/devices.md

# ---- the release folder and the README's results ---------------------------------------
-include dist/dist.mk

summary:
	@tclsh scripts/summary.tcl make $(CELLS)

clean:
	rm -rf build
