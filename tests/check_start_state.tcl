# A lowest supply does not depend on where ngspice's operating point started the latches.
# The toggle bench (bench/toggle.tcl) starts every flip-flop through a reset phase.  Planted: a
# copy of a cell's bench netlist whose every internal node and Q start between the rails
# (`.ic v(node)={vdd/2}` inside the subcircuit).  At the corner and the supplies of the check
# (start_corner, the cell's lowest supply there from reports/topology_<corner>.csv and one
# sweep step either side), in one session beside the clean netlist:
#   start_state_same_lowest_supply  the planted netlist toggles at exactly the supplies the
#                                   clean one does (the same lowest supply)
#   planted_starts_between_rails    without the reset phase (start op) the planted netlist's Q
#                                   starts between 10 % and 90 % of VDD: the plant plants
#   planted_lowest_one_step_*       the comparison fails on verdicts whose lowest supply is one
#                                   sweep step higher or lower than the clean one's
# (Without the reset phase what the planted netlist does depends on the cell: at ss_n40C
# hamsff__dfxtp_tg_1's failed at 0.375 V, where its clean netlist toggles, hamsff__dfxtp_c2mos_1's
# did not; so the run without the reset phase is reported, not judged.)
# usage: tclsh tests/check_start_state.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source bench/toggle.tcl
source cells/cells.tcl
source scripts/results_lib.tcl
source scripts/parasitics.tcl
set cells [lsort $argv]
# the corner: the cold slow corner, where a latch left between the rails stays there longest
set start_corner ss_n40C
proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}

# The cell of the check: the first plain flip-flop (no preset, no clear) of the run.
set cell ""
foreach c $cells { if {![llength [hamsff::pins_of $c preset clear]]} { set cell $c; break } }
if {$cell eq ""} { set cell [lindex $cells 0] }
set dir [file normalize build/tests/start_state]
file delete -force $dir
file mkdir $dir

# The planted netlist: the bench netlist of CELL with every node but the supplies and the
# inputs started at VDD/2.
proc planted_netlist {cell out} {
    set src [bench::bench_netlist [file join $::top build cells $cell ${cell}_rc.spice]]
    set text [bench::readfile $src]
    set pins [regexp -all -inline {\S+} [bench::subckt_pins $src $cell]]
    set nodes [concat {*}[dict values [parasitics::nodes_by_net [split $text \n]]]]
    set keep [lmap p $pins {expr {$p in {VGND VNB VPB VPWR CLK D SET_B RESET_B} ? $p : [continue]}}]
    set ic [lmap n $nodes {expr {$n in $keep ? [continue] : ".ic v($n)={vdd/2}"}}]
    set i [string last "\n.ends" $text]
    bench::writefile $out "[string range $text 0 $i][join $ic \n]\n[string range $text [expr {$i + 1}] end]"
    return [list $out [llength $ic]]
}

if {[catch {
    set low [results::lowest_supply $start_corner $cell]
    if {$low eq ""} { error "no lowest supply of $cell at $start_corner in reports/topology_$start_corner.csv" }
    set step $::hamsff::sweep_step
    set supplies [lmap k {1 0 -1} {format %g [expr {round(1000 * ($low + $k * $step)) / 1000.0}]}]
    # FO4 as the sweep measures it: every sweep supply down to these (the lowest extrapolated)
    set fo4_supplies [lsort -real -decreasing -unique [concat $supplies [lmap v $::hamsff::sweep_supplies {expr {$v >= [lindex $supplies end] ? $v : [continue]}}]]]
    lassign [bench::fo4_table $start_corner $fo4_supplies $dir/fo4] fo
    set points [lmap v $supplies {list $v [expr {$bench::per_fo4 * [lindex [dict get $fo $v] 0]}]}]
    lassign [planted_netlist $cell $dir/${cell}_planted.spice] pfile nic
    set clean [list clean $cell [bench::bench_netlist [file join $top build cells $cell ${cell}_rc.spice]]]
    set plant [list planted $cell $pfile]
    # a .subckt of the same name in two files: the planted one is its own cell
    bench::writefile $pfile [regsub -all -line "^(\\.subckt|\\.SUBCKT)\\s+$cell\\s" [bench::readfile $pfile] "\\1 ${cell}_planted "]
    set plant [list planted ${cell}_planted $pfile]
    lassign [bench::toggle_run $start_corner $dir/reset [list $clean $plant] $points] res
    lassign [bench::toggle_run $start_corner $dir/op [list $plant] $points {start op}] res_op
} err]} {
    record start_state_same_lowest_supply 0 "could not run: $err"
    return
}
proc lowest_of {res tag supplies} {
    set l ""
    foreach v $supplies { if {![dict get $res $v $tag toggles]} break; set l $v }
    return $l
}
proc same_verdicts {res a b supplies} { expr {[lmap v $supplies {dict get $res $v $a toggles}] eq [lmap v $supplies {dict get $res $v $b toggles}]} }
proc verdicts {res tag supplies} { lmap v $supplies {expr {[dict get $res $v $tag toggles] ? "$v toggles" : "$v fails ([dict get $res $v $tag reason])"}} }
set lc [lowest_of $res clean $supplies]; set lp [lowest_of $res planted $supplies]
# the same verdicts, and a lowest supply inside the window (a failure below it shows where it is)
set same [expr {[same_verdicts $res clean planted $supplies] && $lc ne "" && $lc ne [lindex $supplies end]}]
record start_state_same_lowest_supply $same "$cell at $start_corner, supplies [join $supplies {, }] V, with the reset phase: clean [join [verdicts $res clean $supplies] {; }]; planted ($nic nodes at VDD/2) [join [verdicts $res planted $supplies] {; }]; lowest supply clean [expr {$lc eq "" ? "none" : $lc}], planted [expr {$lp eq "" ? "none" : $lp}]"
# The plant plants: without the reset phase, Q of the planted netlist starts between the rails
set w [bench::read_wrdata $dir/op/wave_0.txt]
set q0 [lindex [dict get $w v(q_planted)] 0]
set v0 [lindex $supplies 0]
set lo [lowest_of $res_op planted $supplies]
record planted_starts_between_rails [expr {$q0 > 0.1 * $v0 && $q0 < 0.9 * $v0}] \
    "without the reset phase, Q of the planted netlist at t=0: [format %.3g $q0] V at VDD $v0 V (then: [join [verdicts $res_op planted $supplies] {; }], lowest [expr {$lo eq "" ? "none" : $lo}])"
# The comparison fails one sweep step either side: the planted netlist's verdicts with its
# lowest toggling supply failing (lowest one step higher), and with the supply below the
# clean lowest toggling (one step lower)
set k [lsearch -real $supplies $lc]
if {$lc eq "" || $k < 0} {
    record planted_lowest_one_step_apart_caught 0 "no lowest toggling supply of the clean netlist among [join $supplies {, }] V to plant around"
} else {
    set up $res; dict set up $lc planted toggles 0
    record planted_lowest_one_step_higher_caught [expr {![same_verdicts $up clean planted $supplies]}] \
        "planted verdicts with $lc V failing (lowest [lowest_of $up planted $supplies] against [lowest_of $up clean $supplies]): [expr {[same_verdicts $up clean planted $supplies] ? "passed" : "caught"}]"
    set below [lindex $supplies [expr {$k + 1}]]
    if {$below eq ""} {
        record planted_lowest_one_step_lower_caught 0 "the clean netlist toggles at the lowest supply of the check ($lc V): nothing below to plant"
    } else {
        set dn $res; dict set dn $below planted toggles 1
        record planted_lowest_one_step_lower_caught [expr {![same_verdicts $dn clean planted $supplies]}] \
            "planted verdicts with $below V toggling (lowest [lowest_of $dn planted $supplies] against [lowest_of $dn clean $supplies]): [expr {[same_verdicts $dn clean planted $supplies] ? "passed" : "caught"}]"
    }
}
