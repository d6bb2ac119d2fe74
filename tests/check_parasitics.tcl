# The netlists the benches and the Liberty simulate keep the coupling of the C-only extraction.
# For every hamsff cell and every kit reference (hamsff::kit_references), the R+C netlist
# (CELL_rc.spice, scripts/extract.tcl) against the C-only one (CELL_c.spice):
#   coupling_CELL    the capacitance between two different signal nets, summed over the cell,
#                    within coupling_tolerance of the C-only netlist's (the specification's 5 %);
#                    extresist's own netlist (CELL_rc_raw.spice) is printed beside it
#   net_totals_CELL  every signal net's total capacitance within the same tolerance of the
#                    C-only netlist's (the redistribution onto the sub-nodes loses nothing)
# Planted, each must be caught: extresist's own netlist in place of the R+C one; the coupling
# scaled just past the limit above and below (fails) and just inside (passes); one net's
# capacitance to the rails scaled just past the limit above and below, and just inside; one
# cell of the set failing while the rest pass, named by the verdict over the set.
# usage: tclsh tests/check_parasitics.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source scripts/parasitics.tcl
set cells [lsort $argv]
set coupling_tolerance 0.05
proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc g {x} { format %.4g $x }

# The netlists of a cell: {c rc raw}.
proc netlists {cell} {
    set dir [expr {$cell in $::hamsff::kit_references ? [hamsff::kit_dir $cell] : "build/cells/$cell"}]
    return [lmap k {c rc rc_raw} {file join $dir ${cell}_$k.spice}]
}

# Verdict on one R+C netlist against its C-only netlist: {coupling_ok coupling_detail nets_ok nets_detail}.
proc judge {cfile rcfile} {
    global coupling_tolerance
    set cc [parasitics::signal_coupling $cfile]
    set rc [parasitics::signal_coupling $rcfile]
    set cok [expr {$cc > 0 && abs($rc / $cc - 1) <= $coupling_tolerance}]
    set cdet "[g $rc] fF of [g $cc] fF ([format %+.2f [expr {$cc > 0 ? 100 * ($rc / $cc - 1) : 0}]] %, limit [expr {100 * $coupling_tolerance}] %)"
    set tc [parasitics::net_totals $cfile]
    set tr [parasitics::net_totals $rcfile]
    set worst ""; set wdev -1; set bad {}
    dict for {n v} $tc {
        if {$v <= 0} continue
        set r [expr {[dict exists $tr $n] ? [dict get $tr $n] : 0.0}]
        set dev [expr {$r / $v - 1}]
        if {abs($dev) > $wdev} { set wdev [expr {abs($dev)}]; set worst "$n [g $r] of [g $v] fF ([format %+.2f [expr {100 * $dev}]] %)" }
        if {abs($dev) > $coupling_tolerance} { lappend bad $n }
    }
    dict for {n v} $tr { if {![dict exists $tc $n]} { lappend bad "$n (not in the C-only netlist)" } }
    set nok [expr {[dict size $tc] > 0 && ![llength $bad]}]
    set ndet "[dict size $tc] signal nets, worst $worst[expr {[llength $bad] ? "; beyond the limit: [join $bad {, }]" : ""}]"
    return [list $cok $cdet $nok $ndet]
}

# ---- the cells and kit references ---------------------------------------------------------
set all [concat $cells $::hamsff::kit_references]
foreach cell $all {
    lassign [netlists $cell] c rc raw
    set missing [lmap f [list $c $rc $raw] {expr {[file exists $f] ? [continue] : $f}}]
    if {[llength $missing]} {
        record coupling_$cell 0 "missing [join $missing {, }] (its build step failed or did not run)"
        record net_totals_$cell 0 "missing [join $missing {, }]"
        continue
    }
    lassign [judge $c $rc] cok cdet nok ndet
    record coupling_$cell $cok "$cdet; extresist's own netlist: [g [parasitics::signal_coupling $raw]] fF"
    record net_totals_$cell $nok $ndet
}

# ---- planted ------------------------------------------------------------------------------
set plant_dir [file normalize build/tests/parasitics]
file delete -force $plant_dir
file mkdir $plant_dir
set victim [lindex $cells 0]
lassign [netlists $victim] vc vrc vraw
if {![file exists $vc] || ![file exists $vrc] || ![file exists $vraw]} {
    record planted_made 0 "no netlists of $victim to plant into"
    return
}
# A copy of the R+C netlist with the capacitors that match KIND scaled by F: coupling (both
# ends on signal nets) or rails of NET (one end on NET, the other on a rail).
proc scaled {file kind f out {net ""}} {
    set lines {}
    foreach line [split [slurp $file] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $w 0]] && [llength $w] == 4} {
            set na [parasitics::net_of [lindex $w 1]]; set nb [parasitics::net_of [lindex $w 2]]
            set hit [expr {$kind eq "coupling" ? $na ne $nb && ![parasitics::is_rail $na] && ![parasitics::is_rail $nb]
                : ($na eq $net && [parasitics::is_rail $nb]) || ($nb eq $net && [parasitics::is_rail $na])}]
            if {$hit} { set line "[join [lrange $w 0 2]] [expr {[parasitics::value_fF [lindex $w 3]] * $f}]f" }
        }
        lappend lines $line
    }
    spit $out [join $lines \n]
    return $out
}
set lo [expr {1 - $coupling_tolerance}]; set hi [expr {1 + $coupling_tolerance}]
lassign [judge $vc $vraw] cok cdet
record planted_raw_rc_caught [expr {!$cok}] "extresist's own netlist of $victim: [expr {$cok ? "passed" : "failed"}] ($cdet)"
foreach {tag f want} [list above [expr {$hi + 0.01}] 0 below [expr {$lo - 0.01}] 0 inside_above [expr {$hi - 0.01}] 1 inside_below [expr {$lo + 0.01}] 1] {
    lassign [judge $vc [scaled $vrc coupling $f $plant_dir/coupling_$tag.spice]] cok cdet
    record planted_coupling_${tag}_[expr {$want ? "passes" : "caught"}] [expr {$cok == $want}] "coupling x[g $f]: [expr {$cok ? "passed" : "failed"}] ($cdet)"
}
# the net with the most capacitance to the rails
set tc [parasitics::net_totals $vc]
set net [lindex [lsort -real -decreasing -stride 2 -index 1 $tc] 0]
foreach {tag f want} {above 1.2 0 below 0.8 0 inside_above 1.02 1 inside_below 0.98 1} {
    # scale the rail part so that the net's total moves by just past / just inside the limit
    set total [dict get [parasitics::net_totals $vrc] $net]
    set coupled [dict filter [parasitics::coupling_pairs $vrc] script {pair v} {expr {$net in $pair}}]
    set rails [expr {$total - [tcl::mathop::+ 0.0 {*}[dict values $coupled]]}]
    set step [expr {$want ? $coupling_tolerance - 0.01 : $coupling_tolerance + 0.01}]
    set sign [expr {[string match *above $tag] ? 1 : -1}]
    set fr [expr {1 + $sign * $step * $total / $rails}]
    lassign [judge $vc [scaled $vrc rails $fr $plant_dir/net_$tag.spice $net]] - - nok ndet
    record planted_net_total_${tag}_[expr {$want ? "passes" : "caught"}] [expr {$nok == $want}] "$net to the rails x[g $fr] (total [format %+.0f [expr {100 * $sign * $step}]] %): [expr {$nok ? "passed" : "failed"}] ($ndet)"
}
# one cell of the set past the limit, the rest genuine: the verdict over the set names it
set bad [expr {[llength $cells] > 1 ? [lindex $cells 1] : $victim}]
set failing {}
foreach cell [concat $cells $::hamsff::kit_references] {
    lassign [netlists $cell] c rc
    if {![file exists $c] || ![file exists $rc]} { lappend failing "$cell (missing)"; continue }
    if {$cell eq $bad} { set rc [scaled $rc coupling [expr {$hi + 0.01}] $plant_dir/set_$cell.spice] }
    lassign [judge $c $rc] cok
    if {!$cok} { lappend failing $cell }
}
record planted_one_cell_of_set_named [expr {$failing eq [list $bad]}] "coupling of $bad x[g [expr {$hi + 0.01}]] among [llength [concat $cells $::hamsff::kit_references]] netlists: failing [expr {[llength $failing] ? [join $failing {, }] : "none"}]"
