# Pass marks of the toggle bench (issue 4):
#  - every hamsff cell named on the command line toggles at 0.5 V, tt, from its Magic
#    R+C extracted netlist build/cells/<cell>/<cell>_rc.spice;
#  - planted fault: a copy of the first cell's extracted netlist with D and CLK swapped in
#    its .subckt line, instantiated where the genuine cell was (same pin order), must fail
#    the same check (the line PASSes when the fault is caught).
# One FO4 session and one toggle session (all cells and the fault in one netlist).
# usage: tclsh tests/check_toggle.tcl CELL...     prints PASS/FAIL lines, exits 0/1
source [file join [file dirname [info script]] .. bench toggle.tcl]

set vdd 0.5
set corner tt
set cells $argv
if {![llength $cells]} {
    set cells [lsort [lmap c [glob -nocomplain -directory [file join $::top cells] -type d hamsff__*] {file tail $c}]]
}
set dir [file join $::top build bench check_toggle]
file mkdir $dir
set failed 0
proc report {ok name detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name $detail"
    if {!$ok} { incr ::failed }
}

lassign [bench::entries $cells] entries missing
foreach c $missing { report 0 toggle_$c "no extracted netlist build/cells/$c/${c}_rc.spice" }
if {![llength $entries]} { exit 1 }

# planted fault: D and CLK swapped in the .subckt line of a copy (subckt renamed)
lassign [lindex $entries 0] ftag fsub ffile
set fname ${fsub}_dclkswap
set text [bench::readfile $ffile]
set lines {}
set swapped 0
foreach line [split $text \n] {
    if {[regexp -nocase "^\\.subckt\\s+$fsub\\s" $line]} {
        set w [regexp -all -inline {\S+} $line]
        set w [lmap x $w {expr {$x eq "D" ? "CLK" : $x eq "CLK" ? "D" : $x}}]
        lset w 1 $fname
        set line [join $w " "]
        set swapped 1
    } elseif {[regexp -nocase "^\\.ends\\s+$fsub\\s*$" $line]} {
        set line ".ends $fname"
    }
    lappend lines $line
}
set fault [file join $dir ${fname}.spice]
bench::writefile $fault [join $lines \n]
set all $entries
# The copy is wired as the genuine cell is (by the genuine netlist's pin order), as a
# swapped netlist would be if dropped into a design in its place.
if {$swapped} { lappend all [list fault_$ftag $fname $fault [bench::subckt_pins $ffile $fsub]] }

lassign [bench::fo4_table $corner [list $vdd] [file join $dir fo4]] fo fsecs
set per [expr {$bench::per_fo4 * [lindex [dict get $fo $vdd] 0]}]
lassign [bench::toggle_run $corner [file join $dir run] $all [list [list $vdd $per]]] res secs

foreach e $entries {
    set tag [lindex $e 0]
    set r [dict get $res $vdd $tag]
    set detail "${vdd}V_${corner}_period=[format %.3g $per]s"
    if {[dict get $r toggles]} {
        append detail "_tcq=[format %.3g [dict get $r tcq_rise]]/[format %.3g [dict get $r tcq_fall]]s_E=[format %.3g [dict get $r energy]]J"
    } else {
        append detail "_[string map {" " _} [dict get $r reason]]"
    }
    report [dict get $r toggles] toggle_[lindex $e 1] $detail
}
if {$swapped} {
    set r [dict get $res $vdd fault_$ftag]
    report [expr {![dict get $r toggles]}] toggle_fault_dclk_swap_$fsub [expr {[dict get $r toggles] ? "swapped_netlist_still_toggles" : "caught:_[string map {" " _} [dict get $r reason]]"}]
} else {
    report 0 toggle_fault_dclk_swap_$fsub "could_not_plant:_no_.subckt_line_found"
}
puts "# sessions: fo4 ${fsecs}s, toggle ${secs}s"
exit [expr {$failed ? 1 : 0}]
