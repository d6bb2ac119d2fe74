# Toggle bench and inverter study (issue 4); included by the top Makefile.
#   make reports/topology.md   full VDD sweep at every corner of tech/hamsff_tech.tcl + inverter study
#   tclsh tests/check_toggle.tcl CELL...   pass marks (0.5 V tt toggle, planted D/CLK swap)
BENCH_SRC := bench/common.tcl bench/fo4.tcl bench/toggle.tcl bench/sweep.tcl bench/inverter.tcl bench/report.tcl bench/plot.py tech/hamsff_tech.tcl
EXTRA_ALL += reports/topology.md

reports/topology.md: cells $(BENCH_SRC)
	@mkdir -p build/bench
	tclsh bench/report.tcl > build/bench/report.log 2>&1 || { tail -30 build/bench/report.log; exit 1; }
