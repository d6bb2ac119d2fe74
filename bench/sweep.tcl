# Full toggle sweep at one corner: FO4 session, then ONE ngspice session with every hamsff
# cell (R+C extracted) and the kit references, VDD swept downward over
# hamsff::sweep_supplies.  Writes build/bench/sweep_<corner>.csv and prints session times.
# usage: tclsh bench/sweep.tcl CORNER
source [file join [file dirname [info script]] toggle.tcl]

lassign $argv corner
set out [file join $::top build bench]
set supplies [lsort -real -decreasing $::hamsff::sweep_supplies]
lassign [bench::entries] entries missing
foreach c $missing { puts "note: $c has no extracted netlist, skipped" }
set entries [concat $entries [bench::kit_entries]]

lassign [bench::fo4_table $corner $supplies [file join $out sweep_$corner fo4]] fo fsecs
set points [lmap v $supplies {list $v [expr {$bench::per_fo4 * [lindex [dict get $fo $v] 0]}]}]
lassign [bench::toggle_run $corner [file join $out sweep_$corner run] $entries $points] res secs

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
set h [open [file join $out sweep_$corner.time] w]
puts $h "fo4 $fsecs toggle $secs cells [llength $entries] points [llength $supplies]"
close $h
puts "$corner: fo4 session ${fsecs}s, toggle session ${secs}s ([llength $entries] flip-flops, [llength $supplies] supplies)"
