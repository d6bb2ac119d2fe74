# The stated lowest supply of each flip-flop: the one generated place is
# reports/stated_supply.csv, written by bench/mismatch.tcl (`make`): the lowest supply at
# which the flip-flop toggles at every corner of hamsff::corners and in at least
# hamsff::mismatch_yield of the local-mismatch samples.  Read by the README table
# (scripts/readme_results.tcl), the reports, the make-test toggle check and the Liberty
# comment (char/).
#   source scripts/stated_supply.tcl
#   stated::supply hamsff__dfxtp_tg_1      -> 0.45   ("" when none was found or no file)
#   stated::row hamsff__dfxtp_tg_1         -> dict of the CSV columns ("" when absent)
#   stated::read ?FILE?                    -> dict tag -> row (tag: cell without hamsff__)
# Columns: cell (bench tag), subckt, all_corner_lowest, worst_corner, stated_supply,
# samples, toggling_at_stated, note.
namespace eval stated {
    variable file [file normalize [file join [file dirname [info script]] .. reports stated_supply.csv]]
}
proc stated::read {{f ""}} {
    variable file
    if {$f eq ""} { set f $file }
    if {![file exists $f]} { return {} }
    set h [open $f]; gets $h header; set names [split $header ,]
    set rows {}
    while {[gets $h line] >= 0} {
        if {![regexp {^(.*),"(.*)"$} $line -> head note]} continue
        set r {}
        foreach n [lrange $names 0 end-1] v [split $head ,] { dict set r $n $v }
        dict set r note $note
        dict set rows [dict get $r cell] $r
    }
    close $h
    return $rows
}
# The row of a cell, by its subckt name (hamsff__... or sky130_fd_sc_hd__...) or bench tag.
proc stated::row {cell} {
    dict for {tag r} [read] {
        if {$tag eq $cell || [dict get $r subckt] eq $cell} { return $r }
    }
    return ""
}
proc stated::supply {cell} {
    set r [row $cell]
    return [expr {$r eq "" ? "" : [dict get $r stated_supply]}]
}
