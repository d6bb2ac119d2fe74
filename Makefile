# hamsff: double-height low-voltage master-slave flip-flops for sky130A.
#   make       build every cell and view from source, write the reports
#   make test  build, then run every check (ends with "N passed, N failed")
SHELL := /bin/bash
CELLS   := $(sort $(notdir $(wildcard cells/hamsff__*)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
SHARED  ?= ../shared
TOOLS   := magic netgen klayout ngspice iverilog vvp tclsh
LIBSRC  := layout/hamsff_layout.tcl tech/hamsff_tech.tcl scripts/build_cell.tcl scripts/extract.tcl

.PHONY: all test env cells testbeds views references reports clean
# Fragments of other concerns add their targets to EXTRA_ALL (make) and EXTRA_TEST (make test).
.DEFAULT_GOAL := all
EXTRA_ALL  :=
EXTRA_TEST :=
-include bench/bench.mk char/char.mk flow/flow.mk

all: env references views reports $(EXTRA_ALL)

# One clear line for whatever is missing.
env:
	@[ -n "$(PDK_ROOT)" ] || { echo "hamsff: PDK_ROOT is not set (it must hold sky130A)"; exit 1; }
	@[ -f "$(MAGICRC)" ] || { echo "hamsff: no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "hamsff: tool not found on PATH: $$t"; exit 1; }; done
	@bash scripts/install_deps.sh

# A cell: layout script -> mag, gds, facts, LEF, maglef; then LVS, C and R+C netlists.
.SECONDEXPANSION:
build/stamps/%.cell: cells/$$*/$$*.tcl $(LIBSRC) scripts/maglef.tcl
	@mkdir -p build/stamps
	$(MAGIC) scripts/build_cell.tcl $* > build/cells.$*.log 2>&1 || { tail -20 build/cells.$*.log; exit 1; }
	$(MAGIC) scripts/maglef.tcl build/cells/$* $* > build/maglef.$*.log 2>&1 || { tail -20 build/maglef.$*.log; exit 1; }
	$(MAGIC) scripts/extract.tcl build/cells/$* $* > build/extract.$*.log 2>&1 || { tail -20 build/extract.$*.log; exit 1; }
	@touch $@

cells: $(CELLS:%=build/stamps/%.cell)

build/stamps/testbeds: $(CELLS:%=build/stamps/%.cell) scripts/testbeds.tcl
	$(MAGIC) scripts/testbeds.tcl $(CELLS) > build/testbeds.log 2>&1 || { tail -20 build/testbeds.log; exit 1; }
	@touch $@
testbeds: build/stamps/testbeds

# Committed views, regenerated from build/ (CI compares them).
lef/%.lef: build/stamps/%.cell
	@mkdir -p lef
	cp build/cells/$*/$*.lef $@
lef/hamsff_site.lef: tech/hamsff_tech.tcl scripts/write_site_lef.tcl
	tclsh scripts/write_site_lef.tcl $@
views: cells testbeds lef/hamsff_site.lef $(CELLS:%=lef/%.lef)

references:
	@[ -d $(SHARED)/references ] || { echo "hamsff: $(SHARED)/references not found"; exit 1; }
	mkdir -p docs/references
	cp $(SHARED)/references/* docs/references/

reports: views
	tclsh scripts/report_cells.tcl $(CELLS) > reports/cells.md
	{ echo "# Device choice bench (sim/device_choice.tcl, inverter at the cells' sizes, VDD = 0.5 V)"; echo; \
	  tclsh sim/device_choice.tcl build/devices; } > reports/devices.md

test: env views $(EXTRA_TEST)
	tclsh tests/run_tests.tcl $(CELLS)

clean:
	rm -rf build
