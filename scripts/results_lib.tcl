# Figures for the README's results table and the end-of-make summary, read from what the
# build wrote: the LEF sizes (cells: lef/, kit: the kit LEF), the toggle bench's CSVs
# (reports/topology_<corner>.csv, columns found by name), the gates (build/checks/) and the
# functional checks (build/tests/<cell>.out).  Sourced by scripts/summary.tcl and
# scripts/readme_results.tcl; nothing here knows a cell name.
namespace eval results {
    variable top [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $results::top tech hamsff_tech.tcl]
source [file join $results::top cells cells.tcl]

proc results::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc results::path {rel} { variable top; return [file join $top $rel] }

# LEF SIZE w h of MACRO cell in file, or {} when absent
proc results::lef_size {file cell} {
    if {![file exists $file]} { return {} }
    set t [slurp $file]
    # (Tcl: a non-greedy quantifier makes the whole expression non-greedy, so two steps)
    set i [string first "\nMACRO $cell\n" $t]
    if {$i < 0 || ![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { return {} }
    return [list $w $h]
}
proc results::area {cell} {
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set size [lef_size $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef $cell]
    } else {
        set size [lef_size [path lef/$cell.lef] $cell]
    }
    if {![llength $size]} { return "" }
    return [expr {[lindex $size 0] * [lindex $size 1]}]
}

# Transistors of a subckt in netlist TEXT (lines starting with X or M inside it that name a
# fet); "" when the subckt is absent.
proc results::transistors {text cell} {
    set n ""
    foreach line [split $text \n] {
        if {$n eq ""} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set n 0 }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            return $n
        } elseif {[regexp -nocase {^[XM]\S*\s.*(nfet|pfet)} $line]} {
            incr n
        }
    }
    return $n
}
# A ratio target of CELL from hamsff::targets: the entry of its key, else "default".  Area
# (area_ratio) is keyed by footprint,topology; energy (energy_ratio) by topology.
proc results::target_ratio {kind cell} {
    set t [dict get $::hamsff::targets $kind]
    set key [hamsff::cell_get $cell topology]
    if {$kind eq "area_ratio"} { set key [hamsff::cell_get $cell footprint],$key }
    return [expr {[dict exists $t $key] ? [dict get $t $key] : [dict get $t default]}]
}

# The toggle bench: corners with a CSV, and its rows as dicts keyed by the CSV header.
proc results::bench_corners {} {
    set cs {}
    foreach c [dict keys $::hamsff::corners] {
        if {[file exists [path reports/topology_$c.csv]]} { lappend cs $c }
    }
    return $cs
}
proc results::csv_split {line} {
    # fields never hold commas except a quoted reason at the end
    set out {}
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            set e [string first "\"" $line 1]
            lappend out [string range $line 1 [expr {$e - 1}]]
            set line [string range $line [expr {$e + 2}] end]
        } else {
            set e [string first , $line]
            if {$e < 0} { lappend out $line; break }
            lappend out [string range $line 0 [expr {$e - 1}]]
            set line [string range $line [expr {$e + 1}] end]
        }
    }
    return $out
}
proc results::bench_rows {corner} {
    variable rows_cache
    if {[info exists rows_cache($corner)]} { return $rows_cache($corner) }
    set lines [split [string trim [slurp [path reports/topology_$corner.csv]]] \n]
    set head [split [lindex $lines 0] ,]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set r {}
        foreach k $head v [csv_split $l] { dict set r $k $v }
        lappend rows $r
    }
    set rows_cache($corner) $rows
    return $rows
}
proc results::rows_of {corner cell} {
    return [lmap r [bench_rows $corner] {expr {[dict get $r subckt] eq $cell ? $r : [continue]}}]
}
# The lowest supply at which the cell and every higher point toggle ("" when none).
proc results::lowest_supply {corner cell} {
    set low ""
    foreach r [lsort -real -decreasing -command {apply {{a b} {expr {[dict get $a vdd] < [dict get $b vdd] ? -1 : [dict get $a vdd] > [dict get $b vdd]}}}} [rows_of $corner $cell]] {
        if {[dict get $r toggles] ne "1"} break
        set low [dict get $r vdd]
    }
    return $low
}
# The row at a supply ("" when that supply was not swept or did not toggle).
proc results::at_supply {corner cell vdd} {
    foreach r [rows_of $corner $cell] {
        if {abs([dict get $r vdd] - $vdd) < 1e-6 && [dict get $r toggles] eq "1"} { return $r }
    }
    return ""
}
proc results::kit_cells {corner} {
    return [lsort -unique [lmap r [bench_rows $corner] {expr {[string match sky130_fd_sc_hd__* [dict get $r subckt]] ? [dict get $r subckt] : [continue]}}]]
}

# The gate of a cell: dict drc/lvs -> clean|fail|match|... ("not run" when absent).
proc results::gate {cell} {
    set g [dict create drc "not run" lvs "not run"]
    set f [path build/checks/$cell.gate]
    if {[file exists $f]} {
        foreach l [split [string trim [slurp $f]] \n] { dict set g [lindex $l 0] [lindex $l 1] }
    }
    return $g
}
# Functional check of the extracted netlists against the model, from the last make test.
proc results::function_check {cell} {
    set f [path build/tests/$cell.out]
    if {![file exists $f]} { return "not run (make test)" }
    set pass 0; set fail 0
    foreach l [split [slurp $f] \n] {
        if {[regexp "^(PASS|FAIL) $cell pex-\\S+ vs verilog" $l -> v]} { if {$v eq "PASS"} { incr pass } else { incr fail } }
    }
    if {!$pass && !$fail} { return "no result" }
    return [expr {$fail ? "FAIL ($fail of [expr {$pass + $fail}])" : "pass ($pass netlists)"}]
}

# Engineering format: 8.83e-15 J -> "8.8 fJ"
proc results::eng {v unit} {
    if {$v eq "" || ![string is double -strict $v]} { return "-" }
    foreach {p s} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($v) < $p * 1000} { return "[format %.3g [expr {$v / $p}]] $s$unit" }
    }
    return "[format %.3g $v] $unit"
}

# docs/not-yet-met.md: its table rows as lists of cells (empty when the file is absent)
proc results::not_yet_met {} {
    set f [path docs/not-yet-met.md]
    if {![file exists $f]} { return {} }
    set rows {}
    foreach l [split [slurp $f] \n] {
        if {![string match |* $l] || [regexp {^\|\s*-} $l] || [regexp -nocase {^\|\s*figure\s*\|} $l]} continue
        lappend rows [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
    }
    return $rows
}
