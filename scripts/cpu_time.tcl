# CPU seconds, user + system, of this process and of its finished (waited-for) children, as
# {self children} (Linux /proc; {0 0} elsewhere).  A step's CPU time is the difference
# before and after it (scripts/progress.tcl, tests/run_tests.tcl).
proc cpu_seconds {} {
    if {[catch {set h [open /proc/self/stat]; set st [read $h]; close $h}]} { return {0 0} }
    # fields after the command name: utime stime cutime cstime are the 12th to 15th
    set f [split [string range $st [expr {[string last ")" $st] + 2}] end]]
    set tck 100.0
    return [list [expr {([lindex $f 11] + [lindex $f 12]) / $tck}] [expr {([lindex $f 13] + [lindex $f 14]) / $tck}]]
}
