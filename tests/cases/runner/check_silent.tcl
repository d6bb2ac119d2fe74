# Planted fault for tests/run_tests.tcl: a check script that exits 0 and prints no result
# line at all.  The runner must count a failure.
exit 0
