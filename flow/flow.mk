# hamsff block flow (issue 6): included by the top Makefile.
#   make block-report   run the block flow into build/flow and write reports/block.md + block.png
#   make block-flow     only the run (make test uses it; tests/check_block.tcl reuses a fresh run)
FLOW_CELLS := $(sort $(notdir $(wildcard cells/hamsff__*)))
FLOW_LIBS  := $(wildcard lib/hamsff__*.lib)
EXTRA_ALL  += block-report
EXTRA_TEST += block-flow

.PHONY: block-report block-flow
build/flow/results.txt: $(FLOW_CELLS:%=build/stamps/%.cell) lef/hamsff_site.lef $(wildcard flow/*) $(FLOW_LIBS) | views
	tclsh flow/run_flow.tcl $(FLOW_CELLS)
block-flow: build/flow/results.txt
reports/block.md: build/flow/results.txt flow/report.tcl
	tclsh flow/report.tcl reports/block.md
block-report: views reports/block.md
