# Magic batch: the layouts every cell is checked in, written to build/testbeds/.
#   <cell>_taps  : the cell between two double-height kit tap columns
#   <cell>_array : 3 wide x 4 high, neighbours mirrored left-right, alternate rows flipped
#   hamsff_mix   : every pair of hamsff cells abutted side by side and on top (needs >1 cell)
# usage: magic ... scripts/testbeds.tcl CELL [CELL ...]
# Sourced with ::testbeds_library set, it only defines its procedures (array_rows,
# testbed_layout, testbed_place): the layout limit checks build the same array with one
# cell replaced.
source [file join [file dirname [info script]] .. tech hamsff_tech.tcl]
set top [file normalize [file join [file dirname [info script]] ..]]
set tap sky130_fd_sc_hd__tapvpwrvgnd_1

proc um {v} { return [format %.3fum $v] }

# Place CELL with orientation at lower-left (x,y) of its placed bbox.
proc place {cell orient x y w h} {
    switch $orient {
        N   { set px $x; set py $y }
        h   { set px [expr {$x + $w}]; set py $y }
        v   { set px $x; set py [expr {$y + $h}] }
        180 { set px [expr {$x + $w}]; set py [expr {$y + $h}] }
    }
    set o [expr {$orient eq "N" ? "" : $orient}]
    getcell $cell {*}$o child 0 0 parent [um $px] [um $py]
}

proc tap_column {x y} {
    global tap
    place $tap N $x $y 0.46 2.72
    place $tap v $x [expr {$y + 2.72}] 0.46 2.72
}

# A cell's width from its facts; a stand-in for a built cell (a copy with a planted case)
# gives the width of the cell it copies: testbed_width(STANDIN) = CELL.
proc cell_width {cell} {
    if {[info exists ::testbed_width($cell)]} { set cell $::testbed_width($cell) }
    set f [open [file join $::top build cells $cell $cell.facts]]; set facts [read $f]; close $f
    return [dict get $facts width]
}

# Where rows of items go.  rows: list of rows, each a list of {cell orient} items and TAP
# (a double-height tap column); every row starts and ends with TAP.  Returns
# {cell orient x y w h} per item (a tap column as TAP N), lower left of each, um.
proc testbed_layout {rows} {
    set H $::hamsff::cell_height
    set placed {}
    set y 0
    foreach row $rows {
        set x 0
        foreach item $row {
            if {$item eq "TAP"} {
                lappend placed [list TAP N $x $y 0.46 $H]
                set x [expr {$x + 0.46}]
                continue
            }
            lassign $item cell orient
            set w [cell_width $cell]
            lappend placed [list $cell $orient $x $y $w $H]
            set x [expr {$x + $w}]
        }
        set y [expr {$y + $H}]
    }
    return $placed
}
# Place rows of items (see testbed_layout) into the edit cell; returns the layout.
proc testbed_place {rows} {
    set placed [testbed_layout $rows]
    foreach p $placed {
        lassign $p cell orient x y w h
        if {$cell eq "TAP"} { tap_column $x $y } else { place $cell $orient $x $y $w $h }
    }
    return $placed
}

proc testbed {name rows} {
    file delete -force $name.mag $name.gds   ;# never add to an old layout
    load $name -silent
    testbed_place $rows
    select top cell
    save $name
    gds write $name.gds
}

# The array of a cell, 3 wide x 4 high: every left-right pairing (N|h, h|N and their
# flips) abuts, rows abut top and bottom; a tap column after each pair keeps wide cells
# within the latch-up tap distance (LU.2, LU.3).
proc array_rows {c} {
    return [list \
        [list TAP [list $c N] [list $c h] TAP [list $c N] TAP] \
        [list TAP [list $c v] [list $c 180] TAP [list $c v] TAP] \
        [list TAP [list $c h] [list $c N] TAP [list $c h] TAP] \
        [list TAP [list $c 180] [list $c v] TAP [list $c 180] TAP]]
}

if {[info exists ::testbeds_library]} return

if {[catch {
    set cells [lrange $argv [lsearch $argv scripts/testbeds.tcl]+1 end]
    set cells [lmap a $argv {expr {[file isdirectory [file join $top build cells $a]] ? $a : [continue]}}]
    file mkdir [file join $top build testbeds]
    cd [file join $top build testbeds]
    foreach c $cells { addpath [file join $top build cells $c] }
    foreach c $cells {
        testbed ${c}_taps [list [list TAP [list $c N] TAP]]
        testbed ${c}_array [array_rows $c]
    }
    if {[llength $cells] > 1} {
        # every pair abuts left-right (both mirrorings) and top-bottom
        set rows {}
        foreach a $cells {
            foreach b $cells {
                if {[string compare $a $b] >= 0} continue
                lappend rows [list TAP [list $a N] [list $b h] TAP]
                lappend rows [list TAP [list $b v] [list $a 180] TAP]
                lappend rows [list TAP [list $a h] [list $b N] TAP]
            }
        }
        testbed hamsff_mix $rows
    }
} err]} { puts stderr "testbeds: $::errorInfo"; exit 1 }
quit -noprompt
