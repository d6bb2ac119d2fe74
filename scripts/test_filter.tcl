# The screen side of make test: reads the runner's output line by line (stdin), shows each
# FAIL as it comes, a count every 25 checks, and the runner's closing lines.
# usage: tclsh tests/run_tests.tcl ... | tee LOG | tclsh scripts/test_filter.tcl
set n 0; set f 0
while {[gets stdin line] >= 0} {
    if {[regexp {^(PASS|FAIL) } $line -> v]} {
        incr n
        if {$v eq "FAIL"} { incr f; puts $line }
        if {$n % 25 == 0} { puts "\[test\]   $n checks, $f failed" }
    } elseif {[regexp {^failed:|^\d+ passed, \d+ failed$} $line]} {
        puts $line
    }
    flush stdout
}
