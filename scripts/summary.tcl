# The one-screen summary at the end of `make` and `make test`: per cell its gate (Magic
# DRC, LVS), the functional check of its extracted netlists (last make test), its lowest
# toggling supply and area; then the figures not yet met (docs/not-yet-met.md).
# usage: tclsh scripts/summary.tcl make|test CELL...
source [file join [file dirname [info script]] results_lib.tcl]
source [file join [file dirname [info script]] stated_supply.tcl]
set cells [lassign $argv mode]
set corners [results::bench_corners]

proc pad {s n} { format "%-${n}s" $s }
puts ""
puts "==== hamsff summary ([llength $cells] cells) ===="
set w [tcl::mathfunc::max 4 {*}[lmap c $cells {string length $c}]]
puts "[pad cell $w]  [pad DRC 7] [pad LVS 7] [pad function 20] [pad "lowest V ([lindex $corners 0]/all [llength $corners] corners/stated)" 32] area um2"
foreach c $cells {
    set g [results::gate $c]
    set ls [lmap k $corners {results::lowest_supply $k $c}]
    set all [expr {![llength $ls] || "" in $ls ? "-" : [tcl::mathfunc::max {*}$ls]}]
    set st [stated::supply $c]
    set low "[expr {[lindex $ls 0] eq "" ? "-" : [lindex $ls 0]}] / $all / [expr {$st eq "" ? "-" : $st}]"
    set a [results::area $c]
    puts "[pad $c $w]  [pad [dict get $g drc] 7] [pad [dict get $g lvs] 7] [pad [results::function_check $c] 20] [pad $low 32] [expr {$a eq "" ? "-" : [format %.2f $a]}]"
}
if {$mode eq "test" && [file exists [results::path build/test_stages.txt]]} {
    set bad [lmap l [split [string trim [results::slurp [results::path build/test_stages.txt]]] \n] {expr {[lindex $l 1] eq "ok" ? [continue] : [lindex $l 0]}}]
    if {[llength $bad]} { puts "build stages that failed: [join $bad {, }] (logs in build/logs/)" }
}
set nym [results::not_yet_met]
puts ""
if {[llength $nym]} {
    puts "Figures not yet met (docs/not-yet-met.md):"
    foreach r $nym { puts "  - [lindex $r 0]: target [lindex $r 1], measured [lindex $r 2], bound [string map {` ""} [lindex $r 3]]" }
} else {
    puts "Figures not yet met: none listed (docs/not-yet-met.md)."
}
if {$mode eq "make"} { puts "Reports: reports/*.md; release: build/dist/hamsff/; logs: build/logs/." }
