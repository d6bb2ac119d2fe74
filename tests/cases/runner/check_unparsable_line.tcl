# Planted fault for tests/run_tests.tcl: a result line that is no Tcl list (an unbalanced
# brace, no tab) from a script that then exits non-zero.  The runner must read the line as
# text and still count a failure, not stop with a Tcl error of its own.
puts "PASS planted_unparsable {array 0}; {unbalanced"
flush stdout
exit 1
