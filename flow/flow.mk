# hamsff block flow: included by the top Makefile.
#   make block-report   run the block flow into build/flow and write reports/block.md + block.png
#   make block-flow     only the run (make test uses it; tests/check_block.tcl reuses a fresh run)
# The flow reads the committed lef/ and lib/ (which keep their time stamps when a rebuild
# gives the same content) and writes build/flow/results.txt only when every step ran.
EXTRA_ALL  += block-report
EXTRA_TEST += block-flow
FLOW_SRC   := $(filter-out flow/flow.mk,$(wildcard flow/*)) dist/hamsff_pdn.tcl tech/hamsff_tech.tcl cells/cells.tcl
FLOW_VIEWS := $(foreach c,$(CELLS),lef/$c.lef build/cells/$c/$c.gds) lef/hamsff_site.lef $(wildcard lib/hamsff__*.lib)

.PHONY: block-report block-flow
build/flow/results.txt: $(CELLS:%=build/stamps/%.lef) $(FLOW_VIEWS) $(FLOW_SRC) $(DEFS) $(SPICES)
	@$(RUN) block "synthesis, place and route, DRC, LVS, STA of a block with every cell ($(words $(CELLS)) cells)" $(LOGS)/block.log \
	    -count steps "build/flow/step_*.done" 7 -- tclsh flow/run_flow.tcl $(CELLS)
block-flow: build/flow/results.txt
reports/block.md: build/flow/results.txt flow/report.tcl
	@tclsh flow/report.tcl $@.tmp && mv $@.tmp $@
	@$(INSTALL) build/flow/block.png reports/block.png
block-report: reports/block.md
