# Magic batch: make a faulty copy of a built cell, by script, for the checks to catch.
# usage: magic ... scripts/plant_fault.tcl CELL KIND OUTDIR
#   spacing  a poly bar 0.10 um below a row-A gate end cap (poly.2 is 0.21)
#   contact  the polycont of the first row-A gate (a CLK gate) removed, poly and li1 patched
#   swap     the D and CLK pin labels exchanged (SET_B and RESET_B with swap_sr)
#   cut      the met1 track of the cell's fault_net cut between its first two strips (a dense
#            cell: the link its facts name as fault_cut, whose removal splits the net)
#   negedge  the cell rebuilt from copies of its layout script and schematic in which every
#            clocked device has the opposite clock phase (scripts/negedge.tcl): OUTDIR gets
#            CELL.mag/.gds/.facts/.lef and CELL.spice, consistent with each other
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

if {$kind eq "negedge"} {
    if {[catch { plant_negedge $cell $outdir }]} { puts stderr "plant_fault: $::errorInfo"; exit 1 }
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
            # a dense cell says where its row-A gate end caps are
            set cap [expr {[dict exists $facts poly_end_y] ? [dict get $facts poly_end_y] : [lindex $::hamsff::ndiff_y 0] - 0.13}]
            boxum [expr {$gx - 0.075}] [expr {$cap - 0.10 - 0.15}] [expr {$gx + 0.075}] [expr {$cap - 0.10}]
            paint poly
        }
        contact {
            set y [expr {[dict exists $facts gate_contact_y] ? [dict get $facts gate_contact_y] : $::hamsff::gate_contact_y}]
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
            if {[dict exists $facts fault_cut] && [llength [dict get $facts fault_cut]]} {
                # a dense cell names a link of the net whose removal splits it
                lassign [dict get $facts fault_cut] layer x1 y1 x2 y2
                boxum $x1 $y1 $x2 $y2
                erase $layer
                set net ""
            }
            if {$net ne ""} {
            set tr [lsearch -inline -index 0 [dict get $facts tracks] $net]
            lassign $tr - row y xs
            set xs [lsort -real $xs]
            set xm [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
            boxum [expr {$xm - 0.07}] [expr {$y - 0.2}] [expr {$xm + 0.07}] [expr {$y + 0.2}]
            erase metal1
            }
        }
        default { error "unknown fault $kind" }
    }
    file mkdir $outdir
    cd $outdir
    save $cell
    gds write $cell.gds
} err]} { puts stderr "plant_fault: $::errorInfo"; exit 1 }
quit -noprompt
