# A planted fault: the same cell made negative-edge in both its schematic and its layout
# script, by giving every clocked device the opposite clock phase.  The result is DRC and
# LVS consistent (schematic and layout change alike), so only a check that looks at the
# clock edge can catch it.  Pure Tcl: sourced by tclsh (schematic) and Magic (layout).
#
#   negedge::phases SPICE_TEXT CELL CLOCKPIN   -> dict: generators {X G ...}, swap {net other ...}
#   negedge::schematic SPICE_TEXT PHASES       -> the schematic with clocked gates swapped
#   negedge::rows ROWS PHASES                  -> a layout row (hamsff::cell columns) swapped
#
# The clock nets are the clock pin and every net an inverter on a clock net drives (the
# generators).  A clocked device that is not a generator gets a clock net of the other
# polarity: the one the other clocked devices use most.
namespace eval negedge {}

# Devices of a subckt: {name d g s b model}
proc negedge::devices {text cell} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\s.*?\\n(.*?)\\n\\.ends" $text -> body]} { error "no .subckt $cell" }
    set out {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> n d g s b m]} {
            lappend out [list $n $d $g $s $b $m]
        }
    }
    return $out
}

proc negedge::phases {text cell clock} {
    set devs [devices $text $cell]
    # inverters: an nfet to VGND and a pfet to VPWR with one gate and one output
    set inv {}
    foreach dn $devs {
        lassign $dn - d g s - m
        if {![string match -nocase *nfet* $m]} continue
        set x [expr {$s eq "VGND" ? $d : $d eq "VGND" ? $s : ""}]
        if {$x eq ""} continue
        foreach dp $devs {
            lassign $dp - pd pg ps - pm
            if {![string match -nocase *pfet* $pm] || $pg ne $g} continue
            if {($ps eq "VPWR" && $pd eq $x) || ($pd eq "VPWR" && $ps eq $x)} { dict set inv $x $g }
        }
    }
    # clock nets by polarity (0: as the clock pin), following inverters from the pin
    set pol [dict create $clock 0]
    set generators {}
    set grew 1
    while {$grew} {
        set grew 0
        dict for {x g} $inv {
            if {[dict exists $pol $g] && ![dict exists $pol $x]} {
                dict set pol $x [expr {1 - [dict get $pol $g]}]
                dict set generators $x $g
                set grew 1
            }
        }
    }
    if {[dict size $pol] < 2} { error "no inverted clock phase found in $cell" }
    # uses of each clock net by the clocked (non-generator) devices
    set uses {}
    foreach dv $devs {
        lassign $dv - d g s
        if {![dict exists $pol $g]} continue
        if {[dict exists $generators $d] && [dict get $generators $d] eq $g} continue
        if {[dict exists $generators $s] && [dict get $generators $s] eq $g} continue
        dict incr uses $g
    }
    set swap {}
    foreach p {0 1} {
        set best ""; set most -1
        dict for {n q} $pol {
            if {$q != 1 - $p} continue
            set u [expr {[dict exists $uses $n] ? [dict get $uses $n] : 0}]
            if {$u > $most} { set best $n; set most $u }
        }
        dict for {n q} $pol { if {$q == $p} { dict set swap $n $best } }
    }
    return [dict create generators $generators swap $swap]
}

proc negedge::is_generator {phases g out} {
    set gen [dict get $phases generators]
    return [expr {[dict exists $gen $out] && [dict get $gen $out] eq $g}]
}

proc negedge::schematic {text phases} {
    set swap [dict get $phases swap]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*X\S+\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(.*)$} $line -> a d s1 g s2 s rest]
            && [dict exists $swap $g] && ![is_generator $phases $g $d] && ![is_generator $phases $g $s]} {
            set line "$a$d$s1[dict get $swap $g]$s2$s$rest"
        }
        lappend out $line
    }
    return [join $out \n]
}

# A layout row: {c NETn NETp} contact columns and {g GATEn GATEp} gate columns alternate.
# A gate column is a generator when one neighbour is {c VGND VPWR} and the other {c X X}
# with X generated from its gate.
proc negedge::rows {row phases} {
    set swap [dict get $phases swap]
    set out {}
    for {set k 0} {$k < [llength $row]} {incr k} {
        set col [lindex $row $k]
        if {[lindex $col 0] eq "g"} {
            set outs {}
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                set nb [lindex $row $j]
                if {[lindex $nb 0] eq "c" && [lindex $nb 1] eq [lindex $nb 2]} { lappend outs [lindex $nb 1] }
            }
            set newcol [list g]
            foreach v [lrange $col 1 2] {
                set gen 0
                foreach x $outs { if {[is_generator $phases $v $x]} { set gen 1 } }
                lappend newcol [expr {!$gen && [dict exists $swap $v] ? [dict get $swap $v] : $v}]
            }
            set col [concat $newcol [lrange $col 3 end]]
        }
        lappend out $col
    }
    return $out
}
