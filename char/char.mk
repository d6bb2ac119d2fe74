# Liberty characterisation, by content (char/content.tcl).  Included by the top Makefile.
#   make liberty        bring every cell/corner entry up to date and write lib/hamsff__<corner>.lib
#                       and lib/manifest.txt (only where the content changed) and reports/liberty.md.
#                       A pair is characterised again only when the digest of its inputs (the
#                       cell's R+C netlist, its description, the characteriser's sources, the
#                       corner and its index, the ngspice version) differs from the one
#                       lib/manifest.txt records; a fresh clone re-runs nothing.
#   make liberty-check  (make test) characterise the fixed selection of pairs in full and the
#                       time-step check's pair; tests/check_lib_content.tcl compares.
#   `tclsh char/run_all.tcl JOBS -kit CELL...` also characterises kit dfxtp_1/dfrtp_1 (by hand).
CHAR_JOBS ?= $(shell nproc)
CHAR_SRC := char/char.tcl char/index.tcl char/corners.tcl char/content.tcl char/run_all.tcl char/write_lib.tcl char/stepcheck.tcl char/char_inv.tcl tech/hamsff_tech.tcl cells/cells.tcl reports/stated_supply.csv
LIB_CORNERS := $(shell echo 'source tech/hamsff_tech.tcl; puts [dict keys $$hamsff::liberty_corners]' | tclsh)
.PHONY: liberty liberty-build liberty-check
EXTRA_ALL  += liberty
EXTRA_TEST += liberty-check

build/stamps/lib-build: $(CELLS:%=build/stamps/%.ok) $(CHAR_SRC) $(DEFS)
	@$(RUN) liberty "$(words $(CELLS)) cells x $(words $(LIB_CORNERS)) corners by content, $(CHAR_JOBS) ngspice sessions at a time" $(LOGS)/liberty.log \
	    -count "cell/corner runs" "build/char/*/*/hamsff__*.log" @build/char/jobs.txt -- tclsh char/run_all.tcl $(CHAR_JOBS) $(CELLS)
	@touch $@
liberty-build: build/stamps/lib-build

build/stamps/lib-check: $(CELLS:%=build/stamps/%.ok) $(CHAR_SRC) $(DEFS)
	@$(RUN) liberty "the selection of cell/corner pairs in full and the time-step check, $(CHAR_JOBS) ngspice sessions at a time" $(LOGS)/liberty_check.log \
	    -count "cell/corner runs" "build/char/*/*/hamsff__*.log" @build/char/jobs.txt -- tclsh char/run_all.tcl -check $(CHAR_JOBS) $(CELLS)
	@touch $@
liberty-check: build/stamps/lib-check

build/stamps/lib-installed: build/stamps/lib-build
	@$(INSTALL) $(foreach c,$(LIB_CORNERS),build/lib/hamsff__$c.lib lib/hamsff__$c.lib) build/lib/manifest.txt lib/manifest.txt
	@touch $@
reports/liberty.md: build/stamps/lib-installed char/report.tcl tests/liberty_bench.tcl tests/liberty_reader.tcl
	@tclsh char/report.tcl $(CELLS) > $@.tmp && mv $@.tmp $@
liberty: build/stamps/lib-installed reports/liberty.md
