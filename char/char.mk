# Liberty characterisation (issue 5).  Included by the top Makefile.
#   make liberty        characterise into build/, then write lib/hamsff__<corner>.lib
#                       and reports/liberty.md (kit dfxtp_1/dfrtp_1 by the same code)
#   make liberty-build  characterise into build/char, build/lib only (used by make test;
#                       tests/check_liberty.tcl compares build/lib with the committed lib/)
CHAR_JOBS ?= 2
.PHONY: liberty liberty-build
EXTRA_ALL  += liberty
EXTRA_TEST += liberty-build

liberty-build: cells
	tclsh char/run_all.tcl $(CHAR_JOBS) $(CELLS)

liberty: cells
	tclsh char/run_all.tcl $(CHAR_JOBS) -kit $(CELLS)
	@mkdir -p lib
	cp build/lib/hamsff__*.lib lib/
	tclsh char/report.tcl $(CELLS) > reports/liberty.md
