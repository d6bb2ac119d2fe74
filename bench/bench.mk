# Toggle bench and inverter study; included by the top Makefile.
#   make reports/topology.md   VDD sweep at every corner of tech/hamsff_tech.tcl, leakage, inverter study
#   make reports/mismatch.md   local mismatch at tt and the stated lowest supply (reports/stated_supply.csv)
#   make BENCH_JOBS=N ...      N ngspice sessions side by side (default: nproc)
#   tclsh tests/check_toggle.tcl CELL...   pass marks (stated supply + 25 mV at tt and the worst corner, planted D/CLK swap)
BENCH_SRC := bench/common.tcl bench/fo4.tcl bench/toggle.tcl bench/leakage.tcl bench/sweep.tcl bench/inverter.tcl bench/kinds.tcl bench/report.tcl bench/plot.py tech/hamsff_tech.tcl cells/cells.tcl
EXTRA_ALL += reports/topology.md
# ngspice sessions of the bench run side by side (corners, mismatch sample sets)
BENCH_JOBS ?= $(shell nproc)
export BENCH_JOBS
BENCH_CORNERS := $(shell echo 'source tech/hamsff_tech.tcl; puts [dict keys $$hamsff::corners]' | tclsh)
BENCH_POINTS  := $(shell echo 'source tech/hamsff_tech.tcl; puts [llength $$hamsff::sweep_supplies]' | tclsh)

# Stale by content (scripts/content_digest.tcl, reports/manifest.txt), never by time stamp: a
# report whose inputs have the recorded digest is only touched.
DIGEST := tclsh scripts/content_digest.tcl
# every netlist a bench simulates: the cells' and the kit references' R+C netlists, and for the
# like-with-like table (bench/kinds.tcl) their extresist and C-only netlists
BENCH_NETLISTS := $(foreach c,$(CELLS),build/cells/$c/$c_rc.spice) $(KIT_NETLISTS)
KINDS_NETLISTS := $(foreach c,$(CELLS),build/cells/$c/$c_rc_raw.spice build/cells/$c/$c_c.spice) $(foreach k,$(KIT_REFS),build/kit/$k/$k_rc_raw.spice build/kit/$k/$k_c.spice)
TOPOLOGY_IN := -ngspice -tech corners -tech sweep_supplies -tech sweep_step -tech kit_references $(filter-out tech/hamsff_tech.tcl,$(BENCH_SRC)) sim/spice_common.tcl $(DEFS) $(BENCH_NETLISTS) $(KINDS_NETLISTS)
reports/topology.md: $(CELLS:%=build/stamps/%.ok) $(KIT_REFS:%=build/stamps/kit_%.ok) $(BENCH_SRC) sim/spice_common.tcl $(DEFS)
	@if $(DIGEST) fresh topology $(TOPOLOGY_IN); then touch $@; else \
	    $(RUN) bench "$(BENCH_CORNERS): $(words $(CELLS)) cells + $(words $(KIT_REFS)) kit flip-flops x $(BENCH_POINTS) supplies, $(BENCH_JOBS) sessions at a time" build/bench/report.log \
	    $(foreach c,$(BENCH_CORNERS),-count $c "build/bench/sweep_$c/run*/wave_*.txt" $(BENCH_POINTS)) -- tclsh bench/report.tcl && \
	    $(DIGEST) record topology $(TOPOLOGY_IN); fi

# Local mismatch at tt and the stated lowest supply of every flip-flop (reports/mismatch.md,
# reports/mismatch.csv, reports/stated_supply.csv read through scripts/stated_supply.tcl).
MM_SRC := bench/mismatch.tcl scripts/stated_supply.tcl bench/common.tcl bench/toggle.tcl bench/fo4.tcl sim/spice_common.tcl tech/hamsff_tech.tcl cells/cells.tcl
MISMATCH_IN := -ngspice -tech corners -tech sweep_supplies -tech sweep_step -tech kit_references -tech mismatch_corner -tech mismatch_samples -tech mismatch_search -tech mismatch_yield \
    $(filter-out tech/hamsff_tech.tcl,$(MM_SRC)) $(DEFS) $(BENCH_NETLISTS) $(foreach c,$(BENCH_CORNERS),reports/topology_$c.csv)
# reports/stated_supply.csv, written by the same run, has no rule of its own: the Liberty
# build reads it as a plain file (make test must never pull the hour-long bench in), and
# make's stages run one after another, so the Liberty stage sees what the mismatch stage wrote.
EXTRA_ALL += reports/mismatch.md
reports/mismatch.md: reports/topology.md $(MM_SRC)
	@if $(DIGEST) fresh mismatch $(MISMATCH_IN); then touch reports/mismatch.md reports/mismatch.csv reports/stated_supply.csv; else \
	    $(RUN) bench "mismatch: $(words $(CELLS)) cells + $(words $(KIT_REFS)) kit flip-flops, samples at tt_mm from each all-corner lowest supply up" build/bench/mismatch.log \
	    -count sessions "build/bench/mismatch/s*/result.tcl" @build/bench/mismatch/jobs.txt -- tclsh bench/mismatch.tcl && \
	    $(DIGEST) record mismatch $(MISMATCH_IN); fi

# After a bench or mismatch run started by hand (tclsh bench/report.tcl, tclsh bench/mismatch.tcl)
# from the tree as it is: record its inputs' digests, so make takes the reports as fresh.
.PHONY: bench-digests
bench-digests: $(CELLS:%=build/stamps/%.ok) $(KIT_REFS:%=build/stamps/kit_%.ok)
	@$(DIGEST) record topology $(TOPOLOGY_IN)
	@$(DIGEST) record mismatch $(MISMATCH_IN)
