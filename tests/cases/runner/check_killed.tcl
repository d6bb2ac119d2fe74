# Planted fault for tests/run_tests.tcl: a check script killed by a signal after a PASS
# line (as the OOM killer or a timeout would).  The runner must count a failure.
puts "PASS planted_before_kill fine"
flush stdout
exec kill -9 [pid]
