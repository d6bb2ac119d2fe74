# Second extractor: KLayout-PEX (2.5D engine, coupling capacitances) on every hamsff cell and
# kit reference, to cross-check per net the netlists the benches and Liberty simulate
# (pex/crosscheck.tcl, tests/check_pex.tcl).  Included by the top Makefile.
#   make pex   build/pex/<cell>/<cell>_kpex.spice for every cell and kit reference
# Each extraction runs in its own folder, build/pex/<cell>/run, on one thread; kpex's own
# LVS cache lives in that folder and is cleared before each run.  Python's string hashing
# is seeded: unseeded, the order of the devices in kpex's netlist changes from run to run.
.PHONY: pex
EXTRA_ALL  += pex
EXTRA_TEST += pex
KPEX := build/venv/kpex/bin/kpex
# KIT_REFS, KIT_GDS: the top Makefile's kit references
PEX_NETLISTS := $(foreach c,$(CELLS) $(KIT_REFS),build/pex/$c/$c_kpex.spice)

$(KPEX):
	@bash scripts/install_deps.sh

# pex_rule CELL GDS DEPENDENCIES: the KLayout-PEX netlist of CELL read from GDS.  Written
# under another name first, so that a failed run leaves no netlist behind.
define pex_rule
build/pex/$1/$1_kpex.spice: $3 pex/pex.mk | $(KPEX)
	@rm -rf build/pex/$1/run $$@.tmp; mkdir -p build/pex/$1/run
	@$(RUN) pex "$1: KLayout-PEX 2.5D extraction" $(LOGS)/pex/$1.log -- \
	    env PYTHONHASHSEED=0 $(KPEX) extract --pdk sky130A --gds $2 --cell $1 --2.5D --mode CC --threads 1 \
	    --out-dir build/pex/$1/run -o $$@.tmp
	@grep -q '^C' $$@.tmp || { echo "pex: $$@.tmp holds no capacitor (log $(LOGS)/pex/$1.log)"; exit 1; }
	@mv $$@.tmp $$@
endef
$(foreach c,$(CELLS),$(eval $(call pex_rule,$c,build/cells/$c/$c.gds,build/stamps/$c.cell)))
$(foreach k,$(KIT_REFS),$(eval $(call pex_rule,$k,$(KIT_GDS),$(KIT_GDS))))

pex: $(PEX_NETLISTS)
