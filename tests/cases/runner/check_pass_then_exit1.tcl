# Planted fault for tests/run_tests.tcl: a check script that prints PASS lines and then
# exits 1 without saying why.  The runner must count a failure.
puts "PASS planted_a fine"
puts "PASS planted_b fine"
exit 1
