# The gate a cell passes before its LEF is copied into lef/ or its netlist is characterised:
# Magic drc(full) of the cell between tap columns and in the mirrored array, and netgen LVS
# of its extraction against its hand-written schematic.  Fast (a few seconds per cell).
# usage: tclsh scripts/gate_cell.tcl CELL        (repo root, after the cell is built)
# Writes build/checks/CELL.gate ("drc ..." and "lvs ..." lines, read by the summary) and
# exits 1 with each failing check's own message.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
set cell [lindex $argv 0]
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
file mkdir build/checks
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

set failures {}
set lines {}
if {[catch {exec {*}$magic scripts/testbeds.tcl $cell >& build/checks/$cell.testbeds.log}]} {
    lappend failures "testbeds for $cell could not be built (build/checks/$cell.testbeds.log)"
}
set drc {}
foreach tb {taps array} {
    set rep build/checks/${cell}_$tb.drc.txt
    file delete $rep
    catch {exec {*}$magic scripts/drc_magic.tcl build/testbeds ${cell}_$tb [file normalize $rep] >& build/checks/${cell}_$tb.drc.log}
    if {![file exists $rep] || ![regexp {total (\d+)} [slurp $rep] -> n]} {
        lappend failures "Magic DRC of ${cell}_$tb wrote no report (build/checks/${cell}_$tb.drc.log)"
        lappend drc "$tb ?"
        continue
    }
    lappend drc "$tb $n"
    if {$n} {
        set why [lmap l [split [string trim [slurp $rep]] \n] {expr {[regexp {^\d+\t} $l] ? "    [string map {\t " x "} $l]" : [continue]}}]
        if {[llength $why] > 6} { set why [concat [lrange $why 0 5] [list "    ... [expr {[llength $why] - 6}] more rules in $rep"]] }
        lappend failures "Magic drc(full) of ${cell}_$tb (build/testbeds): $n errors\n[join $why \n]"
    }
}
lappend lines "drc [expr {[string match {*[1-9?]*} [join [lmap d $drc {lindex $d 1}]]] ? "fail" : "clean"}] $drc"
set rc [catch {exec bash scripts/lvs.sh build/cells/$cell/${cell}_lvs.spice cells/$cell/$cell.spice $cell build/checks/$cell.lvs.rpt} out]
set out [string trim [regsub {child process exited abnormally} $out ""]]
lappend lines "lvs [expr {$rc ? "fail" : "match"}] [string map {\n " "} $out]"
if {$rc} { lappend failures "$out (netgen report build/checks/$cell.lvs.rpt)" }

set tmp build/checks/$cell.gate.tmp
set h [open $tmp w]; puts $h [join $lines \n]; close $h
file rename -force $tmp build/checks/$cell.gate
if {[llength $failures]} {
    puts stderr "hamsff: $cell fails its gate; lef/ and lib/ are left as they were:"
    foreach f $failures { puts stderr "  $f" }
    exit 1
}
puts "$cell: [join $lines {; }]"
