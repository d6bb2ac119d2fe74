# Summary of study CSVs: per candidate and cell, the lowest toggling supply per corner
# (lowest VDD at which it and every higher point of the sweep toggle), the worst corner,
# and at tt: energy and clock-to-Q at 0.5 V, the minimum-energy point, leakage.
# usage: tclsh study/summary.tcl DIR...   (prints a table; -csv for CSV)
source [file join [file dirname [info script]] study.tcl]
proc csv_rows {file} {
    set h [open $file]; gets $h header; set names [split $header ,]
    set rows {}
    while {[gets $h line] >= 0} {
        regexp {^(.*?)(,"(.*)")?$} $line -> head - reason
        set r {}
        foreach n $names v [split $head ,] { if {$n ne "reason"} { dict set r $n $v } }
        lappend rows $r
    }
    close $h
    return $rows
}
proc study::load {dirs} {
    set data {}; set leak {}
    foreach dir $dirs {
        foreach f [glob -nocomplain -directory $dir *.csv] {
            if {[string match *_leak.csv $f]} {
                foreach r [csv_rows $f] { dict set leak [dict get $r cand] [dict get $r cell] $r }
            } else {
                foreach r [csv_rows $f] {
                    dict set data [dict get $r cand] [dict get $r cell] [dict get $r corner] [dict get $r vdd] $r
                }
            }
        }
    }
    return [list $data $leak]
}
proc study::lowest {pts} {
    set low ""
    foreach v [lsort -real -decreasing [dict keys $pts]] {
        if {![dict get $pts $v toggles]} break
        set low $v
    }
    return $low
}
proc study::mep {pts} {
    set best ""
    dict for {v r} $pts {
        if {![dict get $r toggles]} continue
        if {$v < [lowest $pts]} continue
        set e [dict get $r energy]
        if {$best eq "" || $e < [lindex $best 1]} { set best [list $v $e] }
    }
    return $best
}
proc study::tcq {r} {
    set a [dict get $r tcq_rise]; set b [dict get $r tcq_fall]
    if {$a eq "" || $b eq ""} { return "" }
    return [expr {max($a, $b)}]
}
