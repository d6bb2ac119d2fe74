# Writes the README's generated parts: the results table (cells beside the kit flip-flops
# the bench runs) and the list of figures not yet met, between the markers
#   <!-- results:begin --> ... <!-- results:end -->   and   <!-- not-yet-met:begin --> ... <!-- not-yet-met:end -->
# usage: tclsh scripts/readme_results.tcl README.md OUT.md CELL...
source [file join [file dirname [info script]] results_lib.tcl]
source [file join [file dirname [info script]] stated_supply.tcl]
set cells [lassign $argv in out]
set vdd 0.5

proc fmt_v {v} { expr {$v eq "" ? "-" : [format %.3g $v]} }
proc tcq {row} {
    if {$row eq ""} { return "" }
    return [expr {max([dict get $row tcq_rise], [dict get $row tcq_fall])}]
}
proc energy {row} { expr {$row eq "" ? "" : [dict get $row energy]} }

set corners [results::bench_corners]
set tt [lindex $corners 0]
set kits [expr {$tt eq "" ? {} : [results::kit_cells $tt]}]

set t "| cell | function | area (um2) | lowest supply at $tt / at the worst of [llength $corners] corners (V) | stated lowest supply (V, every corner and 98 % of mismatch samples) | energy per cycle at $vdd V, $tt (x kit peer) | CLK->Q at $vdd V, $tt (x kit peer) |\n"
append t "|---|---|---:|---:|---:|---:|---:|\n"
# a figure of CELL and its ratio to the same figure of its kit peer (cells only)
proc with_ratio {cell x fig unit} {
    set s [results::eng $x $unit]
    if {$x eq "" || [string match sky130_* $cell]} { return $s }
    set pr [results::at_supply $::tt [hamsff::cell_get $cell kit_peer] $::vdd]
    set px [expr {$pr eq "" ? "" : [$fig $pr]}]
    return [expr {$px eq "" || $px == 0 ? $s : "$s ([format %.2f [expr {$x / $px}]]x)"}]
}
proc row {cell what} {
    global corners tt vdd
    set a [results::area $cell]
    set area [expr {$a eq "" ? "-" : [format %.2f $a]}]
    if {![string match sky130_* $cell]} {
        set peer [hamsff::cell_get $cell kit_peer]
        set pa [results::area $peer]
        if {$a ne "" && $pa ne ""} { append area " ([format %.2f [expr {$a / $pa}]]x [string map {sky130_fd_sc_hd__ {}} $peer])" }
    }
    set ls [lmap c $corners {results::lowest_supply $c $cell}]
    set all [expr {"" in $ls || ![llength $ls] ? "" : [tcl::mathfunc::max {*}$ls]}]
    set worst [expr {$all eq "" ? "" : " ([lindex $corners [lsearch -real $ls $all]])"}]
    set low "[fmt_v [lindex $ls 0]] / [fmt_v $all]$worst"
    set st [fmt_v [stated::supply $cell]]
    set r [expr {$tt eq "" ? "" : [results::at_supply $tt $cell $vdd]}]
    return "| `$cell` | $what | $area | $low | $st | [with_ratio $cell [energy $r] energy J] | [with_ratio $cell [tcq $r] tcq s] |\n"
}
foreach c $cells { append t [row $c [hamsff::cell_get $c summary]] }
foreach k $kits { append t [row $k "kit reference (extracted from the kit's GDS as the cells are)"] }

# where the cells win and lose: each figure against each kit flip-flop of the bench
set wl ""
foreach k $kits {
    set kr [results::at_supply $tt $k $vdd]
    set kl [results::lowest_supply $tt $k]
    set n [llength $cells]
    set fast 0; set lowe 0; set lows 0
    foreach c $cells {
        set r [results::at_supply $tt $c $vdd]
        if {$r ne "" && $kr ne "" && [tcq $r] < [tcq $kr]} { incr fast }
        if {$r ne "" && $kr ne "" && [energy $r] < [energy $kr]} { incr lowe }
        set l [results::lowest_supply $tt $c]
        if {$l ne "" && $kl ne "" && $l < $kl} { incr lows }
    }
    append wl "- against `$k` at $tt: faster CLK->Q at $vdd V in $fast of $n cells, less energy per cycle at $vdd V in $lowe of $n, a lower lowest supply in $lows of $n.\n"
}
set results "$t\n$wl"
if {$tt eq ""} { set results "No toggle bench results yet (run `make`).\n" }

set nym [results::not_yet_met]
if {[llength $nym]} {
    set n "| figure | target | measured | bound | checks | command |\n|---|---|---|---|---|---|\n"
    foreach r $nym { append n "| [join [lrange $r 0 5] { | }] |\n" }
} else {
    set n "None listed.\n"
}

set text [results::slurp $in]
foreach {mark body} [list results $results not-yet-met $n] {
    set b "<!-- $mark:begin -->"; set e "<!-- $mark:end -->"
    set i [string first $b $text]; set j [string first $e $text]
    if {$i < 0 || $j < $i} { puts stderr "readme_results: $in lacks the markers $b ... $e"; exit 1 }
    set text "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n$body[string range $text $j end]"
}
set h [open $out w]; puts -nonewline $h $text; close $h
