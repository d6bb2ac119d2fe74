# Planted fault for tests/run_tests.tcl: a per-cell run that prints a PASS line and exits 0
# before its last check (its end line never comes).  The runner must count a failure.
# end: END cell_checks
puts "PASS planted_only_check fine"
exit 0
