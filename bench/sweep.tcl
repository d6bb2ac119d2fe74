# Full toggle sweep at one corner: FO4 session, then ngspice sessions with every hamsff
# cell (R+C extracted) and the kit references, VDD swept downward over
# hamsff::sweep_supplies, then a leakage session.  Writes build/bench/sweep_<corner>.csv and
# prints session times.  A simulation that did not run to its end (its time-point bound
# reached, see bench/common.tcl) ends the sweep with "sweep CORNER failed: ..." and exit 1.
# usage: tclsh bench/sweep.tcl CORNER
source [file join [file dirname [info script]] toggle.tcl]
source [file join [file dirname [info script]] leakage.tcl]

lassign $argv corner
set out [file join $::top build bench]
set supplies [lsort -real -decreasing $::hamsff::sweep_supplies]
# HAMSFF_BENCH_SUPPLIES="0.5 0.4" sweeps only those (for bench development only)
if {[info exists ::env(HAMSFF_BENCH_SUPPLIES)]} { set supplies [lsort -real -decreasing $::env(HAMSFF_BENCH_SUPPLIES)] }
lassign [bench::entries] entries missing
foreach c $missing { puts "note: $c has no extracted netlist, skipped" }
set entries [concat $entries [bench::kit_entries]]

# a failed sweep leaves no results of an earlier run behind
foreach f {.csv .dev.csv .leak.csv .time} { file delete [file join $out sweep_$corner$f] }
if {[catch {
    lassign [bench::fo4_table $corner $supplies [file join $out sweep_$corner fo4]] fo fsecs
    set points [lmap v $supplies {list $v [expr {$bench::per_fo4 * [lindex [dict get $fo $v] 0]}]}]

    # Downward in chunks of bench::chunk points, one session each: a flip-flop that failed at
    # some supply has its lowest supply above all lower points, so later chunks leave it out
    # (its rows there say so); the sweep ends when every flip-flop has failed.
    set res {}
    set secs 0
    set sessions 0
    set alive $entries
    for {set i 0} {$i < [llength $points]} {incr i $bench::chunk} {
        set chunk [lrange $points $i [expr {$i + $bench::chunk - 1}]]
        if {![llength $alive]} {
            foreach pt $chunk { foreach e $entries { dict set res [lindex $pt 0] [lindex $e 0] [bench::not_run [lindex $pt 1]] } }
            continue
        }
        lassign [bench::toggle_run $corner [file join $out sweep_$corner run$i] $alive $chunk] r s
        set secs [expr {$secs + $s}]
        incr sessions
        foreach pt $chunk {
            set v [lindex $pt 0]
            foreach e $entries {
                set tag [lindex $e 0]
                dict set res $v $tag [expr {[dict exists $r $v $tag] ? [dict get $r $v $tag] : [bench::not_run [lindex $pt 1]]}]
            }
        }
        set alive [lmap e $alive {
            set failed 0
            foreach pt $chunk { if {![dict get $res [lindex $pt 0] [lindex $e 0] toggles]} { set failed 1 } }
            expr {$failed ? [continue] : $e}
        }]
    }

    set h [open [file join $out sweep_$corner.csv] w]
    puts $h "corner,cell,subckt,vdd,period,fo4,fo4_kind,toggles,tcq_rise,tcq_fall,energy,reason"
    foreach v $supplies {
        lassign [dict get $fo $v] d kind
        foreach e $entries {
            lassign $e tag sub
            set r [dict get $res $v $tag]
            puts $h [join [list $corner $tag $sub $v [dict get $r period] $d $kind [dict get $r toggles] \
                [dict get $r tcq_rise] [dict get $r tcq_fall] [dict get $r energy] "\"[dict get $r reason]\""] ,]
        }
    }
    close $h

    # leakage with Q=0 and Q=1 at the supplies the report quotes, same periods
    set lpoints [lmap pt $points {expr {[lindex $pt 0] in $bench::report_supplies ? $pt : [continue]}}]
    lassign [bench::leakage $corner [file join $out sweep_$corner leak] $entries $lpoints] leak devs lsecs
    set h [open [file join $out sweep_$corner.dev.csv] w]
    puts $h "corner,device,id_on,id_off"
    dict for {dev r} $devs { puts $h [join [list $corner $dev [dict get $r on] [dict get $r off]] ,] }
    close $h
    set h [open [file join $out sweep_$corner.leak.csv] w]
    puts $h "corner,cell,subckt,vdd,leak_q0,leak_q1"
    foreach pt $lpoints {
        set v [lindex $pt 0]
        foreach e $entries {
            lassign $e tag sub
            set q0 ""; set q1 ""
            if {[dict exists $leak $v $tag q0]} { set q0 [dict get $leak $v $tag q0] }
            if {[dict exists $leak $v $tag q1]} { set q1 [dict get $leak $v $tag q1] }
            puts $h [join [list $corner $tag $sub $v $q0 $q1] ,]
        }
    }
    close $h
} err]} {
    puts stderr "sweep $corner failed: $err"
    exit 1
}
# session times: a log, not a report (they change on every run)
set h [open [file join $out sweep_$corner.time] w]
puts $h "fo4 $fsecs toggle $secs toggle_sessions $sessions leak $lsecs cells [llength $entries] points [llength $supplies]"
close $h
puts "$corner: fo4 session ${fsecs}s, toggle sessions ($sessions) ${secs}s, leakage session ${lsecs}s ([llength $entries] flip-flops, [llength $supplies] supplies)"
