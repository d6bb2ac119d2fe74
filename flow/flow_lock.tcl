# One run at a time in build/flow (make's block-flow and tests/check_block.tcl may both start
# one).  A run holds an flock(1) lock on build/flow/.lock for as long as it lives: the script
# runs itself again under `flock LOCK`, whose descriptor the run and every process it starts
# inherit.  The kernel releases the lock when the last of them ends, however it ends, so the
# lock file a killed run leaves behind blocks nothing.  A second run waits for the lock: the
# wait ends when the run before it ends, not at a number of seconds.
namespace eval flowlock {}

# Is LOCK held for this process: taken by an ancestor for it (HAMSFF_FLOW_LOCK names the file
# and one of this process's descriptors is that file, passed on by flock)?
proc flowlock::held {lock} {
    if {![info exists ::env(HAMSFF_FLOW_LOCK)] || $::env(HAMSFF_FLOW_LOCK) ne $lock} { return 0 }
    foreach fd [glob -nocomplain /proc/[pid]/fd/*] {
        if {![catch {file readlink $fd} target] && [file normalize $target] eq $lock} { return 1 }
    }
    return 0
}

# Returns when this process holds LOCK; otherwise runs SCRIPT (this process's script, an
# absolute path) with the same arguments under `flock LOCK` and exits with its exit code.
# WHO prefixes the line that says it waits.
proc flowlock::hold {lock script who} {
    set lock [file normalize $lock]
    if {[held $lock]} return
    file mkdir [file dirname $lock]
    if {[catch {exec flock -n $lock true}]} {
        puts "$who: waiting for the run in [file dirname $lock] to end (lock $lock)"
        flush stdout
    }
    set ::env(HAMSFF_FLOW_LOCK) $lock
    if {[catch {exec flock $lock [info nameofexecutable] $script {*}$::argv >@stdout 2>@stderr} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { exit [lindex $ec 2] }
        puts stderr "$who: $msg"
        exit 1
    }
    exit 0
}
