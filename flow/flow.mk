# hamsff block flow (issue 6): included by the top Makefile.
FLOW_CELLS := $(sort $(notdir $(wildcard cells/hamsff__*)))
FLOW_LIBS  := $(wildcard lib/hamsff__*.lib)
EXTRA_ALL  += block-report

.PHONY: block-report block-flow
build/flow/results.txt: views $(wildcard flow/*) $(FLOW_LIBS)
	tclsh flow/run_flow.tcl $(FLOW_CELLS)
block-flow: build/flow/results.txt
reports/block.md: build/flow/results.txt
	tclsh flow/report.tcl reports/block.md
block-report: reports/block.md
