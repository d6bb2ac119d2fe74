# The specification's targets, held to what the build measured: every cell of the
# specification built, every check it names present, and every figure of hamsff::targets
# (tech/hamsff_tech.tcl) reached by every cell, one result per cell (and corner).  A miss
# passes only as a row of docs/not-yet-met.md that names the result and whose bound holds for
# what was measured (scripts/not_yet_met.tcl); a row that excuses nothing fails as stale.
#   spec_cell_<cell>             hamsff__<function>_<topology>_<drive> for every one of the
#                                specification's functions, topologies and drives: built
#   spec_check_<name>            hamsff::spec_checks: the file that runs it exists
#   area_<cell>                  area / kit peer's area <= the target ratio (reports/cells.md)
#   density_<cell>               transistors per um2 >= the kit density cell's
#   supply_vs_kit_<cell>_<corner> lowest toggling supply <= kit dfxtp_1's, each bench corner
#   best_supply_<topology>       the best cell's worst-corner lowest supply <= best_supply
#   nand_below_kit               the best NAND cell's worst corner nand_margin below the kit's
#   nand_tt_supply_<cell>        every NAND cell toggles down to nand_tt_supply at tt
#   nand_monotonic_<cell>_<corner> no supply at or below nand_monotonic_top toggles below
#                                one that failed, every bench corner
#   energy_<cell>, mep_<cell>    energy per cycle at energy_supply tt_027C, and at the
#                                minimum-energy point, at most energy_ratio x the kit
#                                reference's (by topology)
#   clkq_<cell>                  CLK->Q rise and fall at energy_supply tt_027C <= the kit's
#   make_test_two_cores          reports/make_test_time.csv: every cell, within the minutes
# The figures come from the toggle bench's CSVs (reports/topology_<corner>.csv), the LEFs
# and the hand-written schematics; reports/topology.md prints the same.  Planted: for every
# kind of figure, one cell at the target passes and just past it fails while every other
# cell sits at the target (by name); then scripts/not_yet_met.tcl's planted rows.
# usage: tclsh tests/check_targets.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source scripts/results_lib.tcl
source scripts/not_yet_met.tcl
nym::begin check_targets
set cells [lsort $argv]
set T $::hamsff::targets
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc f4 {x} { format %.4g $x }

# ---- what the specification holds ---------------------------------------------------------
foreach fn $::hamsff::spec_functions {
    foreach topo $::hamsff::spec_topologies {
        foreach d $::hamsff::spec_drives {
            set c hamsff__${fn}_${topo}_$d
            set built [expr {$c in $cells && [file exists cells/$c/$c.definition.tcl]}]
            nym::record spec_cell_$c $built "[expr {$built ? "built" : "not built"}]: cells/$c/" [list built [expr {$built ? "yes" : "no"}]]
        }
    }
}
dict for {name file} $::hamsff::spec_checks {
    set built [file exists $file]
    nym::record spec_check_$name $built "[expr {$built ? "runs" : "not built"}]: $file" [list built [expr {$built ? "yes" : "no"}]]
}

# ---- the verdicts (one place: the planted cases below use the same) --------------------
# Each takes the measured value and the target and says whether the target is reached.
proc at_most {value target} { expr {$value ne "" && $value <= $target + 1e-9} }
proc at_least {value target} { expr {$value ne "" && $value >= $target - 1e-9} }

# ---- per cell -------------------------------------------------------------------------------
set kit_text [slurp [hamsff::kit_file spice]]
set dkit [dict get $T density_kit]
set kit_density [expr {[results::transistors $kit_text $dkit] / [results::area $dkit]}]
set tt tt_027C
set vdd [dict get $T energy_supply]
set figures {}   ;# kind -> {cell value target}: for the planted cases
proc figure {kind item value target} { dict lappend ::figures $kind [list $item $value $target] }

foreach c $cells {
    set peer [hamsff::cell_get $c kit_peer]
    set a [results::area $c]; set pa [results::area $peer]
    set target [results::target_ratio area_ratio $c]
    if {$a eq "" || $pa eq ""} {
        nym::record area_$c 0 "no LEF size for $c or $peer"
    } else {
        set r [expr {$a / $pa}]
        nym::record area_$c [at_most $r $target] [format "%.2f um2 / %s %.2f um2 = %.3fx (target at most %.2fx)" $a $peer $pa $r $target] [list area_ratio [f4 $r]]
        figure area $c $r $target
        set n [results::transistors [slurp cells/$c/$c.spice] $c]
        set dens [expr {$n / $a}]
        nym::record density_$c [at_least $dens $kit_density] [format "%d transistors on %.2f um2 = %.3f per um2 (target at least %.3f, %s)" $n $a $dens $kit_density $dkit] [list transistors_per_um2 [f4 $dens]]
        figure density $c $dens $kit_density
    }
}

# ---- the toggle bench --------------------------------------------------------------------
set corners [results::bench_corners]
set skit [dict get $T supply_kit]
if {![llength $corners]} { nym::record toggle_bench_results 0 "no reports/topology_<corner>.csv" }
foreach c $cells {
    foreach corner $corners {
        set l [results::lowest_supply $corner $c]; set k [results::lowest_supply $corner $skit]
        if {$l eq "" || $k eq ""} { nym::record supply_vs_kit_${c}_$corner 0 "no lowest toggling supply (cell '$l', kit '$k') in reports/topology_$corner.csv"; continue }
        nym::record supply_vs_kit_${c}_$corner [at_most $l $k] [format "lowest toggling supply %.3f V, %s %.3f V" $l $skit $k] [list above_kit_v [f4 [expr {$l - $k}]]]
        figure supply_vs_kit ${c}_$corner $l $k
    }
}
# the worst corner of a cell: its highest lowest supply over the corners ({} when one is missing)
proc worst {c} {
    set w ""; set wc ""
    foreach corner $::corners {
        set l [results::lowest_supply $corner $c]
        if {$l eq ""} { return {} }
        if {$w eq "" || $l > $w} { set w $l; set wc $corner }
    }
    return [list $w $wc]
}
foreach topo $::hamsff::spec_topologies {
    set best {}
    foreach c $cells {
        if {[hamsff::cell_get $c topology] ne $topo} continue
        set w [worst $c]
        if {[llength $w] && (![llength $best] || [lindex $w 0] < [lindex $best 1])} { set best [list $c {*}$w] }
    }
    if {![llength $best]} { nym::record best_supply_$topo 0 "no $topo cell toggles at every corner"; continue }
    lassign $best bc bv bcorner
    set target [dict get $T best_supply]
    nym::record best_supply_$topo [at_most $bv $target] [format "best %s cell %s: %.3f V at its worst corner %s (target at most %.2f V at every corner)" $topo $bc $bv $bcorner $target] [list supply_v [f4 $bv]]
    figure best_supply $topo $bv $target
    if {$topo eq "nand"} {
        lassign [worst $skit] kv kcorner
        set target [expr {$kv - [dict get $T nand_margin]}]
        nym::record nand_below_kit [at_most $bv $target] [format "best NAND cell %s: %.3f V at %s; %s %.3f V at its worst corner %s (target at most %.3f V)" $bc $bv $bcorner $skit $kv $kcorner $target] [list supply_v [f4 $bv]]
        figure nand_below_kit nand $bv $target
    }
}
foreach c $cells {
    if {[hamsff::cell_get $c topology] ne "nand"} continue
    set l [results::lowest_supply $tt $c]
    set target [dict get $T nand_tt_supply]
    nym::record nand_tt_supply_$c [at_most $l $target] "lowest toggling supply at $tt [expr {$l eq "" ? "none" : "$l V"}] (target at most $target V)" [list supply_v [expr {$l eq "" ? "none" : [f4 $l]}]]
    if {$l ne ""} { figure nand_tt_supply $c $l $target }
}
# The NAND cells toggle monotonically in the supply: among the supplies the bench simulated at
# or below nand_monotonic_top, none toggles below one that failed (a latch that races at
# some supplies and not at others has no lowest supply to state).  {ok detail measured}.
proc monotonic_verdict {points top} {
    set failed ""; set again {}
    foreach p [lsort -real -decreasing -index 0 $points] {
        lassign $p v toggles
        if {$v > $top + 1e-9} continue
        if {!$toggles && $failed eq ""} { set failed $v }
        if {$toggles && $failed ne ""} { lappend again $v }
    }
    set ok [expr {![llength $again]}]
    set detail [expr {$ok ? "no supply at or below $top V toggles below a failing one" : "fails at $failed V and toggles again at [join $again {, }] V"}]
    return [list $ok $detail [list toggles_again [llength $again]]]
}
set mtop [dict get $T nand_monotonic_top]
foreach c $cells {
    if {[hamsff::cell_get $c topology] ne "nand"} continue
    foreach corner $corners {
        set pts [lmap r [results::rows_of $corner $c] {
            expr {[string match "not simulated*" [dict get $r reason]] ? [continue] : [list [dict get $r vdd] [dict get $r toggles]]}
        }]
        lassign [monotonic_verdict $pts $mtop] ok detail measured
        nym::record nand_monotonic_${c}_$corner $ok $detail $measured
    }
}
# planted: one corner whose points toggle again just below a failure, one that fails only at
# the top supply of the check and toggles below it, and the same points toggling throughout
foreach {name pts want} {
    toggles_again_below_failure {{0.6 1} {0.5 1} {0.475 0} {0.45 1} {0.425 0}} 0
    fails_at_top_toggles_below {{0.8 1} {0.6 0} {0.575 1}} 0
    fails_only_above_top {{0.8 0} {0.6 1} {0.575 1} {0.55 0}} 1
    monotonic {{0.6 1} {0.5 1} {0.475 1} {0.45 0} {0.425 0}} 1
} {
    lassign [monotonic_verdict $pts $mtop] ok detail
    nym::plant_record planted_nand_monotonic_$name [expr {$ok == $want}] "[expr {$want ? "must pass" : "must fail"}]: $detail"
}

# energy, minimum-energy point and CLK->Q at the supply of the targets, tt_027C
proc mep {c} {
    set e ""
    foreach r [results::rows_of $::tt $c] { if {[dict get $r toggles] eq "1" && ($e eq "" || [dict get $r energy] < $e)} { set e [dict get $r energy] } }
    return $e
}
set ckit [dict get $T clkq_kit]
foreach c $cells {
    set ekit [dict get $T energy_kit [hamsff::cell_get $c footprint]]
    set etarget [results::target_ratio energy_ratio $c]
    set r [results::at_supply $tt $c $vdd]; set rk [results::at_supply $tt $ekit $vdd]; set rq [results::at_supply $tt $ckit $vdd]
    if {$r eq "" || $rk eq "" || $rq eq ""} {
        foreach k {energy clkq} { nym::record ${k}_$c 0 "no toggling row at $vdd V $tt for $c, $ekit or $ckit" }
    } else {
        set er [expr {[dict get $r energy] / [dict get $rk energy]}]
        nym::record energy_$c [at_most $er $etarget] [format "%.3g fJ per cycle, %s %.3g fJ at %s V %s: %.3fx (target at most %gx)" [expr {[dict get $r energy] * 1e15}] $ekit [expr {[dict get $rk energy] * 1e15}] $vdd $tt $er $etarget] [list energy_ratio [f4 $er]]
        figure energy $c $er $etarget
        set qr [expr {max([dict get $r tcq_rise] / [dict get $rq tcq_rise], [dict get $r tcq_fall] / [dict get $rq tcq_fall])}]
        nym::record clkq_$c [at_most $qr 1.0] [format "CLK->Q rise / fall %.3g / %.3g us, %s %.3g / %.3g us at %s V %s: the larger ratio %.3fx (target at most 1x)" \
            [expr {[dict get $r tcq_rise] * 1e6}] [expr {[dict get $r tcq_fall] * 1e6}] $ckit [expr {[dict get $rq tcq_rise] * 1e6}] [expr {[dict get $rq tcq_fall] * 1e6}] $vdd $tt $qr] [list clkq_ratio [f4 $qr]]
        figure clkq $c $qr 1.0
    }
    set m [mep $c]; set mk [mep $ekit]
    if {$m eq "" || $mk eq ""} { nym::record mep_$c 0 "no toggling point at $tt for $c or $ekit"; continue }
    set mr [expr {$m / $mk}]
    nym::record mep_$c [at_most $mr $etarget] [format "minimum-energy point %.3g fJ, %s %.3g fJ at %s: %.3fx (target at most %gx)" [expr {$m * 1e15}] $ekit [expr {$mk * 1e15}] $tt $mr $etarget] [list mep_ratio [f4 $mr]]
    figure mep $c $mr $etarget
}

# ---- make test on two cores ----------------------------------------------------------------
# reports/make_test_time.csv: one line per measured run (commit, cells, cores, wall and CPU
# minutes); the newest line counts.  The target holds for the specification's every cell.
set spec_cells [expr {[llength $::hamsff::spec_functions] * [llength $::hamsff::spec_topologies] * [llength $::hamsff::spec_drives]}]
set tf reports/make_test_time.csv
if {![file exists $tf]} {
    nym::record make_test_two_cores 0 "no $tf"
} else {
    set last [split [lindex [split [string trim [slurp $tf]] \n] end] ,]
    lassign $last commit n cores wall cpu
    set target [dict get $T make_test_minutes]
    set ok [expr {$cores == 2 && $n >= $spec_cells && [at_most $wall $target]}]
    nym::record make_test_two_cores $ok "at $commit on $cores cores with $n cells: $wall min wall, $cpu min CPU (target at most $target min with the specification's $spec_cells cells)" [list cells $n wall_min $wall]
}

# ---- planted: one item just past its target, every other at it ------------------------------
set verdict {area at_most density at_least supply_vs_kit at_most best_supply at_most nand_below_kit at_most nand_tt_supply at_most energy at_most mep at_most clkq at_most}
dict for {kind items} $figures {
    set how [dict get $verdict $kind]
    set i0 [lindex $items 0 0]
    foreach {side d} {past 1 at 0} {
        set failing {}
        foreach it $items {
            lassign $it item - target
            # just past: 1e-3 of the target (or 1 mV) on the failing side
            set step [expr {max(abs($target) * 1e-3, 1e-3)}]
            set v [expr {$item eq $i0 && $d ? ($how eq "at_most" ? $target + $step : $target - $step) : $target}]
            if {![$how $v $target]} { lappend failing $item }
        }
        set want [expr {$d ? [list $i0] : {}}]
        nym::plant_record planted_${kind}_${side}_target [expr {$failing eq $want}] \
            "$i0 [expr {$d ? "just past" : "at"}] its target, the other [expr {[llength $items] - 1}] at theirs: [expr {[llength $failing] ? "fails: [join $failing {, }]" : "all pass"}]"
    }
}
nym::finish
exit [expr {$nym::failed ? 1 : 0}]
