# Runs one build step with a short banner, its tool output in a log, and progress lines.
# usage: tclsh scripts/progress.tcl STAGE SAY LOG ?-count LABEL GLOB TOTAL ...? -- CMD ARGS...
#   STAGE   short stage name, printed as "[STAGE]"
#   SAY     what the step does ("hamsff__dfxtp_tg_1: build, extract 3/6")
#   LOG     file that gets the command's stdout and stderr (folders are made)
#   -count  progress counter: files matching GLOB written since the step began, out of
#           TOTAL (a number, or @FILE: the number of lines of FILE once it exists).
#           Printed when a count moves, at most every 10 s, and every 2 min regardless.
# On failure: the last lines of the log, the log's name, and the command's exit code.
# Elapsed times go to the screen only (never into committed files).
set sep [lsearch -exact $argv --]
if {$sep < 3} { puts stderr "usage: progress.tcl STAGE SAY LOG ?-count LABEL GLOB TOTAL ...? -- CMD ..."; exit 2 }
lassign $argv stage say log
set opts [lrange $argv 3 [expr {$sep - 1}]]
set cmd [lrange $argv [expr {$sep + 1}] end]
set counters {}
while {[llength $opts]} {
    set opts [lassign $opts flag]
    if {$flag ne "-count"} { puts stderr "progress: unknown option $flag"; exit 2 }
    set opts [lassign $opts label pattern total]
    lappend counters [list $label $pattern $total]
}

proc elapsed {} {
    set s [expr {([clock milliseconds] - $::t0) / 1000}]
    return [expr {$s < 60 ? "${s} s" : "[expr {$s / 60}] min [format %02d [expr {$s % 60}]] s"}]
}
source [file join [file dirname [info script]] cpu_time.tcl]
# the step's CPU: its command and everything that command started
proc children_cpu {} { return [lindex [cpu_seconds] 1] }
# files of a counter written since the start (mtime in whole seconds: >= start second)
proc count {pattern} {
    set n 0
    foreach f [glob -nocomplain {*}$pattern] { if {[file mtime $f] >= $::t0s} { incr n } }
    return $n
}
proc total {spec} {
    if {![string match @* $spec]} { return $spec }
    set f [string range $spec 1 end]
    if {![file exists $f] || [file mtime $f] < $::t0s} { return ? }
    set h [open $f]; set n [llength [lsearch -all -not [split [read $h] \n] {}]]; close $h
    return $n
}
proc progress_text {} {
    return [join [lmap c $::counters {
        lassign $c label pattern tot
        string cat $label " " [count $pattern] / [total $tot]
    }] ", "]
}
# the progress line is looked at every poll_ms (it only prints: nothing waits on it)
set poll_ms 2000
proc poll {} {
    set now [clock milliseconds]
    if {[llength $::counters]} {
        set p [progress_text]
        if {($p ne $::last_p && $now - $::last_t >= 10000) || $now - $::last_t >= 120000} {
            puts "\[$::stage\]   $p ([elapsed])"; flush stdout
            set ::last_p $p; set ::last_t $now
        }
    } elseif {$now - $::last_t >= 120000} {
        puts "\[$::stage\]   still running ([elapsed])"; flush stdout
        set ::last_t $now
    }
    set ::poll_id [after $::poll_ms poll]
}
proc finished {chan} {
    puts -nonewline $::logh [read $chan]
    if {![eof $chan]} return
    close $::logh
    fconfigure $chan -blocking 1
    set ::rc 0
    if {[catch {close $chan} err opts]} {
        set ec [dict get $opts -errorcode]
        set ::rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set ::done 1
}

file mkdir [file dirname $log]
set t0 [clock milliseconds]
set t0s [clock seconds]
set cpu0 [children_cpu]
set last_p ""; set last_t $t0
puts "\[$stage\] $say"; flush stdout
set logh [open $log w]
set chan [open "|[list {*}$cmd 2>@1]" r]
fconfigure $chan -blocking 0 -translation binary
fconfigure $logh -translation binary
fileevent $chan readable [list finished $chan]
set poll_id [after $poll_ms poll]
vwait done
after cancel $poll_id
if {$rc} {
    set h [open $log]; set lines [split [string trimright [read $h]] \n]; close $h
    puts "\[$stage\] FAILED: $say (exit $rc, [elapsed]); last lines of $log:"
    foreach l [lrange $lines end-14 end] { puts "    [string range $l 0 199]" }
    exit $rc
}
set cpu [format "%.0f s CPU" [expr {[children_cpu] - $cpu0}]]
if {[llength $counters]} { puts "\[$stage\]   done: [progress_text] ([elapsed], $cpu)" } elseif {[clock milliseconds] - $t0 > 20000} { puts "\[$stage\]   done ([elapsed], $cpu)" }
