# Liberty characterisation (issue 5).  Included by the top Makefile.
#   make liberty        characterise into build/, then write lib/hamsff__<corner>.lib (only
#                       where the content changed) and reports/liberty.md (beside the kit's
#                       own Liberty at 1.8 V; `tclsh char/run_all.tcl 2 -kit CELL...` also
#                       characterises kit dfxtp_1/dfrtp_1 by the same code, not part of make)
#   make liberty-build  characterise into build/char, build/lib only (used by make test;
#                       tests/check_liberty.tcl compares build/lib with the committed lib/)
# char/run_all.tcl re-runs only the cell/corner pairs whose netlist or characteriser changed.
CHAR_JOBS ?= $(shell nproc)
CHAR_SRC := char/char.tcl char/index.tcl char/corners.tcl char/run_all.tcl char/write_lib.tcl char/stepcheck.tcl char/char_inv.tcl tech/hamsff_tech.tcl cells/cells.tcl
LIB_CORNERS := $(shell echo 'source tech/hamsff_tech.tcl; puts [dict keys $$hamsff::liberty_corners]' | tclsh)
.PHONY: liberty liberty-build
EXTRA_ALL  += liberty
EXTRA_TEST += liberty-build

build/stamps/lib-build: $(CELLS:%=build/stamps/%.ok) $(CHAR_SRC) $(DEFS) $(MODELS)
	@$(RUN) liberty "$(words $(CELLS)) cells x $(words $(LIB_CORNERS)) corners, $(CHAR_JOBS) ngspice sessions at a time" $(LOGS)/liberty.log \
	    -count "cell/corner runs" "build/char/*/*.frag" @build/char/jobs.txt -- tclsh char/run_all.tcl $(CHAR_JOBS) $(CELLS)
	@touch $@
liberty-build: build/stamps/lib-build

build/stamps/lib-installed: build/stamps/lib-build
	@$(INSTALL) $(foreach c,$(LIB_CORNERS),build/lib/hamsff__$c.lib lib/hamsff__$c.lib)
	@touch $@
reports/liberty.md: build/stamps/lib-installed char/report.tcl tests/liberty_bench.tcl tests/liberty_reader.tcl
	@tclsh char/report.tcl $(CELLS) > $@.tmp && mv $@.tmp $@
liberty: build/stamps/lib-installed reports/liberty.md
