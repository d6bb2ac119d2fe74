# Pass marks of the toggle bench:
#  - every hamsff cell named on the command line toggles at its stated lowest supply + one
#    sweep step (hamsff::sweep_step), from its Magic R+C extracted netlist
#    build/cells/<cell>/<cell>_rc.spice, at the nominal corner (the first of hamsff::corners)
#    and at its worst corner (where its lowest supply is highest); both come from
#    reports/stated_supply.csv (bench/mismatch.tcl, `make`) through scripts/stated_supply.tcl;
#  - planted fault: a copy of the first cell's extracted netlist with D and CLK swapped in
#    its .subckt line, instantiated where the genuine cell was (same pin order), must fail
#    the same check at each corner where that cell is checked (the line PASSes when caught).
# One FO4 session and one toggle session per corner, holding every cell checked there and
# the fault; the supplies are swept inside the session (bench/toggle.tcl).
# usage: tclsh tests/check_toggle.tcl CELL...     prints PASS/FAIL lines, exits 0/1
source [file join [file dirname [info script]] .. bench toggle.tcl]
source [file join $::top scripts stated_supply.tcl]

set nominal [lindex [dict keys $::hamsff::corners] 0]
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

# what each cell is checked at: corner -> {tag vdd}
set plan {}
foreach e $entries {
    lassign $e tag sub
    set r [stated::row $sub]
    if {$r eq "" || [dict get $r stated_supply] eq ""} {
        report 0 toggle_$sub "no_stated_lowest_supply_in_reports/stated_supply.csv[expr {$r eq "" ? "" : "_([string map {" " _} [dict get $r note]])"}]"
        continue
    }
    set v [format %.3f [expr {[dict get $r stated_supply] + $::hamsff::sweep_step}]]
    foreach c [lsort -unique [list $nominal [dict get $r worst_corner]]] {
        if {![dict exists $::hamsff::corners $c]} { report 0 toggle_${sub}_$c "corner_${c}_not_in_hamsff::corners"; continue }
        dict lappend plan $c [list $tag $v]
    }
}
set times {}
dict for {corner checks} $plan {
    set supplies [lsort -real -decreasing -unique [lmap x $checks {lindex $x 1}]]
    set tags [lmap x $checks {lindex $x 0}]
    set es [lmap e $all {expr {[lindex $e 0] in $tags || ([string match fault_* [lindex $e 0]] && $ftag in $tags) ? $e : [continue]}}]
    # FO4 from the sweep's higher supplies down (bench/fo4.tcl sizes each search window from
    # the supply above: at -40 C a window guessed at 0.6 V alone is far too short)
    set fo4_at [lsort -real -decreasing -unique [concat $supplies [lmap v $::hamsff::sweep_supplies {expr {$v > 0.6 ? $v : [continue]}}]]]
    if {[catch {bench::fo4_table $corner $fo4_at [file join $dir $corner fo4]} fres]} {
        foreach x $checks { report 0 toggle_[lindex [lsearch -inline -index 0 $entries [lindex $x 0]] 1]_$corner "no_FO4_at_${corner}:_[string map {" " _} $fres]" }
        continue
    }
    lassign $fres fo fsecs
    set pts [lmap v $supplies {list $v [expr {$bench::per_fo4 * [lindex [dict get $fo $v] 0]}]}]
    # a transient that does not run to its end (time-point bound, bench/common.tcl) fails
    # every check of the corner by name
    if {[catch {bench::toggle_run $corner [file join $dir $corner run] $es $pts} tres]} {
        foreach x $checks { report 0 toggle_[lindex [lsearch -inline -index 0 $entries [lindex $x 0]] 1]_$corner "not_measured:_[string map {" " _} $tres]" }
        if {$swapped && $ftag in $tags} { report 0 toggle_fault_dclk_swap_${fsub}_$corner "not_measured:_[string map {" " _} $tres]" }
        continue
    }
    lassign $tres res secs
    lappend times "$corner fo4 ${fsecs}s toggle ${secs}s"
    foreach x $checks {
        lassign $x tag v
        set sub [lindex [lsearch -inline -index 0 $entries $tag] 1]
        set r [dict get $res $v $tag]
        set per [dict get $r period]
        set detail "${v}V_(stated+[expr {round($::hamsff::sweep_step * 1000)}]mV)_${corner}_period=[format %.3g $per]s"
        if {[dict get $r toggles]} {
            append detail "_tcq=[format %.3g [dict get $r tcq_rise]]/[format %.3g [dict get $r tcq_fall]]s_E=[format %.3g [dict get $r energy]]J"
        } else {
            append detail "_[string map {" " _} [dict get $r reason]]"
        }
        report [dict get $r toggles] toggle_${sub}_$corner $detail
        if {$swapped && $tag eq $ftag} {
            set f [dict get $res $v fault_$ftag]
            report [expr {![dict get $f toggles]}] toggle_fault_dclk_swap_${fsub}_$corner [expr {[dict get $f toggles] ? "swapped_netlist_still_toggles_at_${v}V" : "caught_at_${v}V:_[string map {" " _} [dict get $f reason]]"}]
        }
    }
}
if {!$swapped} { report 0 toggle_fault_dclk_swap_$fsub "could_not_plant:_no_.subckt_line_found" }
puts "# sessions: [join $times {, }]"
exit [expr {$failed ? 1 : 0}]
