# The release folder: make dist -> build/dist/hamsff/ (dist/make_dist.tcl), and
# the README's generated results table (scripts/readme_results.tcl).  Included by the Makefile.
DIST := build/dist/hamsff
DIST_SRC := dist/make_dist.tcl dist/merge_gds.py dist/README.md dist/hamsff_pdn.tcl docs/integration.md cells/cells.tcl tech/hamsff_tech.tcl

$(DIST)/README.md: $(CELLS:%=build/stamps/%.lef) build/stamps/site.lef $(wildcard lib/hamsff__*.lib) $(DEFS) $(SPICES) $(MODELS) $(DIST_SRC)
	@$(RUN) dist "release folder $(DIST): gds, lef, lib, verilog, spice, tcl" $(LOGS)/dist.log -- tclsh dist/make_dist.tcl $(DIST) $(CELLS)
dist: $(DIST)/README.md

# The README's results table, from the reports' data; README.md is rewritten only when it changes.
README_DATA := $(wildcard reports/topology_*.csv) reports/stated_supply.csv scripts/stated_supply.tcl reports/cells.md $(wildcard build/checks/*.gate) docs/not-yet-met.md scripts/readme_results.tcl $(DEFS)
build/stamps/readme: $(README_DATA)
	@mkdir -p build/tmp $(@D)
	@tclsh scripts/readme_results.tcl README.md build/tmp/README.md $(CELLS)
	@$(INSTALL) build/tmp/README.md README.md
	@touch $@
readme: build/stamps/readme
