# Rail check (OpenROAD Tcl): every met1 shape of every VPWR/VGND (POWER/GROUND) pin of
# every instance must touch a met1 special wire of the net its iterm is connected to,
# must not touch a met1 special wire of any other net, and the net's type must match
# the pin's (POWER pin on a POWER net, GROUND pin on a GROUND net).
# Returns {checked bad {first few bad shapes}}.
proc hamsff_rail_check {} {
    set block [ord::get_db_block]
    set tech [ord::get_db_tech]
    set m1 [$tech findLayer met1]
    # special-wire met1 boxes per net
    set boxes {}
    foreach net [$block getNets] {
        if {![$net isSpecial]} continue
        foreach sw [$net getSWires] {
            foreach b [$sw getWires] {
                if {[$b isVia]} continue
                if {[[$b getTechLayer] getName] ne "met1"} continue
                lappend boxes [list [$net getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
            }
        }
    }
    set checked 0; set bad 0; set examples {}
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        set W [$m getWidth]; set H [$m getHeight]
        set bb [$inst getBBox]
        set x0 [$bb xMin]; set y0 [$bb yMin]
        set o [$inst getOrient]
        foreach it [$inst getITerms] {
            set mt [$it getMTerm]
            set st [$mt getSigType]
            if {$st ne "POWER" && $st ne "GROUND"} continue
            set net [$it getNet]
            set nn [expr {$net eq "NULL" ? "<none>" : [$net getName]}]
            set nt [expr {$net eq "NULL" ? "" : [$net getSigType]}]
            foreach mp [$mt getMPins] {
                foreach g [$mp getGeometry] {
                    if {[$g getTechLayer] eq "NULL" || [[$g getTechLayer] getName] ne "met1"} continue
                    set a [$g xMin]; set b [$g yMin]; set c [$g xMax]; set d [$g yMax]
                    switch $o {
                        R0   { set r [list [expr {$x0+$a}] [expr {$y0+$b}] [expr {$x0+$c}] [expr {$y0+$d}]] }
                        MX   { set r [list [expr {$x0+$a}] [expr {$y0+$H-$d}] [expr {$x0+$c}] [expr {$y0+$H-$b}]] }
                        MY   { set r [list [expr {$x0+$W-$c}] [expr {$y0+$b}] [expr {$x0+$W-$a}] [expr {$y0+$d}]] }
                        R180 { set r [list [expr {$x0+$W-$c}] [expr {$y0+$H-$d}] [expr {$x0+$W-$a}] [expr {$y0+$H-$b}]] }
                        default { set r {} }
                    }
                    incr checked
                    set why ""
                    if {$r eq {}} { set why "orientation $o" } else {
                        lassign $r rx0 ry0 rx1 ry1
                        set own 0; set other {}
                        foreach bx $boxes {
                            lassign $bx bn bx0 by0 bx1 by1
                            # overlap with positive area
                            if {$bx0 < $rx1 && $rx0 < $bx1 && $by0 < $ry1 && $ry0 < $by1} {
                                if {$bn eq $nn} { set own 1 } else { lappend other $bn }
                            }
                        }
                        if {$nt ne $st} { append why "pin $st on net $nn of type $nt; " }
                        if {!$own} { append why "no rail of $nn; " }
                        if {[llength $other]} { append why "touches rail of [lsort -unique $other]; " }
                    }
                    if {$why ne ""} {
                        incr bad
                        if {[llength $examples] < 5} {
                            lappend examples "[$inst getName]/[$mt getName]@[format %.2f [expr {[lindex $r 1]/1000.0}]]: $why"
                        }
                    }
                }
            }
        }
    }
    return [list $checked $bad $examples]
}
