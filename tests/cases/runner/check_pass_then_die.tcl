# Planted fault for tests/run_tests.tcl: a check script that prints a PASS line and then
# dies with a Tcl error (exit 1, no FAIL line).  The runner must count a failure.
puts "PASS planted_first_check looked fine"
error "planted: the script died after its first check"
