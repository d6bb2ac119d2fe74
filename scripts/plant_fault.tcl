# Magic batch: make a faulty copy of a built cell, by script, for the checks to catch.
# usage: magic ... scripts/plant_fault.tcl CELL KIND OUTDIR
#   spacing  a poly bar 0.10 um below a row-A gate end cap (poly.2 is 0.21)
#   contact  the polycont of the first row-A gate (a CLK gate) removed, poly and li1 patched
#   swap     the D and CLK pin labels exchanged (SET_B and RESET_B with swap_sr)
#   cut      the met1 track of the cell's fault_net cut between its first two strips
#   negedge  the cell rebuilt from copies of its layout script and schematic in which every
#            clocked device has the opposite clock phase (scripts/negedge.tcl): OUTDIR gets
#            CELL.mag/.gds/.facts/.lef and CELL.spice, consistent with each other
#   finger   the cell rebuilt from its layout script with one n device drawn twice (a parallel
#            finger of the same size); the schematic is not changed (finger_rows below)
lassign [lrange $argv end-2 end] cell kind outdir
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
proc um {v} { return [format %.3fum $v] }
proc boxum {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }

proc relabel {from to} {
    global facts
    boxum {*}[dict get $facts pins $from]
    select area label
    setlabel text $to
}

# The negative-edge variant, built from modified copies of the sources.
proc plant_negedge {cell outdir} {
    global top
    source [file join $top cells cells.tcl]
    source [file join $top scripts negedge.tcl]
    set f [open [file join $top cells $cell $cell.spice]]; set sch [read $f]; close $f
    set phases [negedge::phases $sch $cell [hamsff::pins_of $cell clock]]
    file mkdir $outdir
    set f [open [file join $outdir $cell.spice] w]; puts -nonewline $f [negedge::schematic $sch $phases]; close $f
    source [file join $top layout hamsff_layout.tcl]
    rename hamsff::cell hamsff::cell_as_drawn
    proc hamsff::cell {name pins rowA rowB args} [string map [list @P@ [list $phases]] {
        hamsff::cell_as_drawn $name $pins [negedge::rows $rowA @P@] [negedge::rows $rowB @P@] {*}$args
    }]
    # a layout whose swapped phases the router cannot place is reported as such
    if {[catch {source [file join $top cells $cell $cell.tcl]} e]} { error "negedge layout not routable: $e" }
    hamsff::write_views $cell $outdir
    cd $outdir
    lef write $cell.lef
}

# One finger more: rows A and B (hamsff::cell columns) with a parallel copy of one n device.
# A gate column k between contact columns X (k-1) and Y (k+1) gets, after Y, the finger
# {g GATE - ROLE} {c X -}, a gate-less column and a copy of Y, so the columns after it keep
# their left neighbour; the other row gets {g - -} {c - -} {g - -} and a copy of its own
# column k+1, so both rows stay aligned.  A copied contact column adds a strip the router must
# join to its net, except a supply column {c VGND VPWR} (joined by the rails): the first device
# with supply columns on its right in both rows is taken, else the first with one in its own
# row, else the first.  Returns {rowA rowB description}.
proc finger_rows {rowA rowB} {
    set supply {c VGND VPWR}
    foreach want {both own any} {
        foreach r {A B} o {B A} {
            set cols [set row$r]; set other [set row$o]
            for {set k 1} {$k + 1 < [llength $cols]} {incr k 2} {
                lassign [lindex $cols $k] - ng - role
                set x [lindex $cols [expr {$k - 1}] 1]
                if {![hamsff::is_net $ng] || [string match |* $ng] || ![hamsff::is_net $x] || [string match |* $x]} continue
                set y [lindex $cols [expr {$k + 1}]]; set z [lindex $other [expr {$k + 1}]]
                if {($want ne "any" && $y ne $supply) || ($want eq "both" && $z ne $supply)} continue
                set at [expr {$k + 2}]
                set row$r [linsert $cols $at [concat g $ng - $role] [list c $x -] {g - -} $y]
                set row$o [linsert $other $at {g - -} {c - -} {g - -} $z]
                return [list $rowA $rowB "row $r column $k: nfet gate $ng between $x and [lindex $y 1] drawn twice"]
            }
        }
    }
    error "no n device to draw twice"
}
proc plant_finger {cell outdir} {
    global top
    source [file join $top layout hamsff_layout.tcl]
    rename hamsff::cell hamsff::cell_as_drawn
    proc hamsff::cell {name pins rowA rowB args} {
        lassign [finger_rows $rowA $rowB] rowA rowB what
        puts "plant_fault: finger: $what"
        hamsff::cell_as_drawn $name $pins $rowA $rowB {*}$args
    }
    source [file join $top cells $cell $cell.tcl]
    hamsff::write_views $cell $outdir
}

if {$kind in {negedge finger}} {
    if {[catch { plant_$kind $cell $outdir }]} { puts stderr "plant_fault: $::errorInfo"; exit 1 }
    quit -noprompt
}

if {[catch {
    set src [file join $top build cells $cell]
    set f [open [file join $src $cell.facts]]; set facts [read $f]; close $f
    cd $src
    load $cell -silent
    select top cell
    set gate [lsearch -inline -index 0 [dict get $facts gates] A]
    set gx [lindex $gate 1]
    switch $kind {
        spacing {
            set cap [expr {[lindex $::hamsff::ndiff_y 0] - 0.13}]
            boxum [expr {$gx - 0.075}] [expr {$cap - 0.10 - 0.15}] [expr {$gx + 0.075}] [expr {$cap - 0.10}]
            paint poly
        }
        contact {
            set y $::hamsff::gate_contact_y
            boxum [expr {$gx - 0.085}] [expr {$y - 0.085}] [expr {$gx + 0.085}] [expr {$y + 0.085}]
            erase polycont
            paint poly
            paint locali
        }
        swap {
            dict set facts pins TMP_D [dict get $facts pins D]
            relabel D TMP_D; relabel CLK D; relabel TMP_D CLK
        }
        swap_sr {
            relabel SET_B TMP_S; relabel RESET_B SET_B
            dict set facts pins TMP_S [dict get $facts pins SET_B]
            relabel TMP_S RESET_B
        }
        cut {
            set net [dict get $facts fault_net]
            set tr [lsearch -inline -index 0 [dict get $facts tracks] $net]
            lassign $tr - row y xs
            set xs [lsort -real $xs]
            set xm [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
            boxum [expr {$xm - 0.07}] [expr {$y - 0.2}] [expr {$xm + 0.07}] [expr {$y + 0.2}]
            erase metal1
        }
        default { error "unknown fault $kind" }
    }
    file mkdir $outdir
    cd $outdir
    save $cell
    gds write $cell.gds
} err]} { puts stderr "plant_fault: $::errorInfo"; exit 1 }
quit -noprompt
