# Magic batch: the DRC limit cases of tests/cases/drc_limits.tcl, drawn and checked in one
# session.  Each case is a small structure that meets its rule one manufacturing grid step
# past it (side "past") or exactly at it (side "at"), drawn into a copy of one cell where
# nothing of the cell or of its neighbours in the array comes nearer than the rules allow
# (the nearest the structure's own rule aside), and that copy put in the place of
# one cell of the cell's abutment array (scripts/testbeds.tcl): the other cells are the
# cell as built.  Cases go to the cells in turn; a case with no room in its cell goes to
# the next cell with room, then to the library's other built cells.
# usage: magic ... scripts/plant_drc_limits.tcl OUTDIR CELL...
# Writes into OUTDIR: the copies and arrays (.mag), hamsff_drc_limits_magic.gds (top cell
# hamsff_drc_limits: every case array, far apart) and limits_magic.txt, one Tcl list a line:
#   case ID SIDE CELL COPY ARRAY {x1 y1 x2 y2}   the copy's place in ARRAY (um)
#   raw COPY GDSLAYER DATATYPE x1 y1 x2 y2       a cut Magic cannot draw (below its contact
#                                                 size); KLayout adds it before the kit deck
#   magic ID SIDE RULE COUNT {{x1 y1 x2 y2} ...} Magic drc(full) errors in ARRAY (um)
#   noroom ID SIDE WHY                           the case could not be placed
#   end                                          the session got to its end
set here [file dirname [info script]]
source [file join $here .. tech hamsff_tech.tcl]
set ::testbeds_library 1
source [file join $here testbeds.tcl]
source [file join $here .. tests cases drc_limits.tcl]

namespace eval limits {
    variable grid $::hamsff::mfg_grid
    # structure sizes that are not rules: a bar's length (longer where an area rule asks),
    # the depth of a tab on or a notch in the nwell edge
    variable bar_length 0.60
    variable tab_depth 0.10
    variable notch_depth 0.02
    # how far around the planted cell its neighbours' shapes are looked at (um)
    variable reach 2.0
    # the gap between case arrays in the layout of them all (um): far beyond any rule
    variable gap 10.0
    # the largest case array so far (um)
    variable extent 0.0
    # GDS layers of the cuts (raw shapes for the kit deck)
    variable gds_licon {66 44}
    variable gds_mcon {67 44}
}

proc limits::r {key} { return $::hamsff::rule($key) }
proc limits::u {v} { variable grid; return [expr {int(round($v / $grid))}] }
proc limits::um {n} { variable grid; return [format %.3f [expr {$n * $grid}]] }
# round up to the grid (um)
proc limits::ceil_grid {v} { variable grid; return [expr {ceil($v / $grid - 1e-6) * $grid}] }

# ---- the shape groups ----------------------------------------------------------------
# Existing layout, by Magic layer name: which groups a layer belongs to.
proc limits::groups_of {layer} {
    set g {}
    if {[regexp {^(ndiff|ndiffc|nmos.*|nfet.*)$} $layer]} { lappend g NDIFF DIFF }
    if {[regexp {^(pdiff|pdiffc|pmos.*|pfet.*)$} $layer]} { lappend g PDIFF DIFF }
    if {[regexp {^(poly|polycont|nmos.*|pmos.*|nfet.*|pfet.*)$} $layer]} { lappend g POLY }
    if {$layer eq "polycont"} { lappend g PC }
    if {$layer in {ndiffc pdiffc polycont}} { lappend g LICON }
    if {$layer in {locali ndiffc pdiffc polycont viali}} { lappend g LI }
    if {$layer eq "viali"} { lappend g MCON }
    if {$layer in {metal1 viali}} { lappend g M1 }
    if {$layer eq "nwell"} { lappend g NWELL }
    return $g
}
# A new shape of group G keeps this far from existing groups: {group distance ...} (um).
proc limits::keepout {g} {
    set pc_pdiff [expr {[r licon_psdm_space] + [r sdm_enc_diff]}]
    switch $g {
        DIFF_N { return [list DIFF [r diff_space] POLY [r poly_diff_space] PC [r pc_diff_space] NWELL [r ndiff_nwell_space]] }
        DIFF_P { return [list DIFF [r diff_space] POLY [r poly_diff_space] PC $pc_pdiff] }
        POLY   { return [list POLY [r poly_space] DIFF [r poly_diff_space]] }
        GATE   { return [list POLY [r poly_space] DIFF [r poly_diff_space] LVTN [r lvtn_gate_space_sd]] }
        PC     { return [list DIFF $pc_pdiff LICON [r licon_space]] }
        DC     { return [list LICON [r licon_space] PC [r pc_diff_space]] }
        LI     { return [list LI [r li_space]] }
        MCON   { return [list MCON [r mcon_space]] }
        M1     { return [list M1 [r m1_space]] }
        NWELL_TAB { return [list NDIFF [r ndiff_nwell_space]] }
        NOTCH  { return [list PDIFF [r nwell_enc_pdiff]] }
    }
    error "no keep-out for group $g"
}
# Where a new shape of group G may lie, y in row A (row B mirrored): {lo hi} um, "" = anywhere.
# (A p diff's nwell enclosure is not among them: nwell_pdiff draws it at the limit.)
proc limits::y_range {g} {
    set sdm [r sdm_enc_diff]
    switch $g {
        DIFF_N { return [list [lindex $::hamsff::pwell_y 0] [expr {[lindex $::hamsff::nsdm_y 1] - $sdm}]] }
        DIFF_P { return [list [expr {[lindex $::hamsff::psdm_y 0] + $sdm}] [expr {[lindex $::hamsff::psdm_y 1] - $sdm}]] }
        PC     { return [list -1e9 [expr {[lindex $::hamsff::psdm_y 0] - [r licon_psdm_space]}]] }
    }
    return ""
}

# ---- the structures: {shapes {{op layer group x1 y1 x2 y2} ...} raw {...} fix_y Y} --------
# Coordinates in um from the structure's origin; ops in painting order (contacts last).
namespace eval limits::structure {
    namespace path ::limits
}
# li1 over a contact (x1..x2 by y1..y2): as wide as li1 must be, li.5 plus a grid step
# beyond it in y (so its area stays above li.6 and it is at no limit of its own)
proc limits::li_over {x1 y1 x2 y2} {
    variable grid
    set w [expr {max($x2 - $x1, [r li_width])}]
    set e [expr {[r li_enc_licon] + $grid}]
    return [list paint locali LI [expr {$x2 - $w}] [expr {$y1 - $e}] $x2 [expr {$y2 + $e}]]
}
# met1 over an mcon: met1.4 in x, in y at least met1.5 and long enough for met1.6
proc limits::m1_over {x1 y1 x2 y2 {left ""}} {
    variable grid
    set e4 [r m1_enc_mcon_all]
    if {$left eq ""} { set left $e4 }
    set w [expr {$x2 - $x1 + $left + $e4}]
    set len [ceil_grid [expr {[r m1_area] / $w}]]
    set ey [expr {max([r m1_enc_mcon], [ceil_grid [expr {($len - ($y2 - $y1)) / 2.0}]] + $grid)}]
    return [list paint metal1 M1 [expr {$x1 - $left}] [expr {$y1 - $ey}] [expr {$x2 + $e4}] [expr {$y2 + $ey}]]
}
# poly around a poly contact: licon.8 in x (LEFT on the left side), licon.8a in y
proc limits::pad_over {x1 y1 x2 y2 {left ""}} {
    set ex [r poly_enc_pc_x]; set ey [r poly_enc_pc_y]
    if {$left eq ""} { set left $ex }
    return [list paint poly POLY [expr {$x1 - $left}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]]
}
# a bar's length: bar_length, or longer where the layer's area rule asks for it
proc limits::bar_len {w {area ""}} {
    variable bar_length; variable grid
    if {$area eq ""} { return $bar_length }
    return [expr {max($bar_length, [ceil_grid [expr {$area / $w}]] + $grid)}]
}
# an area exactly AREA (past: one side a grid step shorter): {w l}, w the narrowest width
# from WMIN up that makes AREA a whole number of grid squares
proc limits::area_sides {area wmin side} {
    variable grid
    set a [expr {round($area / $grid / $grid)}]
    for {set w [u $wmin]} {$w <= $a} {incr w} {
        if {$a % $w == 0} {
            set l [expr {$a / $w}]
            if {$side eq "past"} { incr l -1 }
            return [list [um $w] [um $l]]
        }
    }
    error "no grid rectangle of area $area"
}
# a plain nfet: diff from -SL to L+SR, W from the technology's default n device,
# end caps CB (below) and CT (above); the gate at x 0..L
proc limits::nfet {sl sr cb ct} {
    set l [dict get $::hamsff::flavours nfet_01v8 min_l]
    set w [lindex [dict get $::hamsff::device_default n] 1]
    return [list \
        [list paint ndiff DIFF_N [expr {-$sl}] 0 [expr {$l + $sr}] $w] \
        [list paint poly GATE 0 [expr {-$cb}] $l [expr {$w + $ct}]]]
}

proc limits::structure::bar_ndiff {d side} { dict create shapes [list [list paint ndiff DIFF_N 0 0 $d [bar_len $d]]] }
proc limits::structure::gap_ndiff {d side} {
    set w [r diff_width]; set l [bar_len $w]
    dict create shapes [list [list paint ndiff DIFF_N 0 0 $w $l] [list paint ndiff DIFF_N [expr {$w + $d}] 0 [expr {2*$w + $d}] $l]]
}
proc limits::structure::diff_licon {d side} {
    set c [r contact]; set e [r diff_enc_licon]
    dict create shapes [list [list paint ndiff DIFF_N [expr {-$d}] [expr {-$e}] [expr {$c + $e}] [expr {$c + $e}]] \
        [li_over 0 0 $c $c] [list paint ndiffc DC 0 0 $c $c]]
}
proc limits::structure::gate_sd {d side} { dict create shapes [nfet $d [r diff_ext_poly] [r poly_ext_diff] [r poly_ext_diff]] }
proc limits::structure::gate_cap {d side} { dict create shapes [nfet [r diff_ext_poly] [r diff_ext_poly] $d [r poly_ext_diff]] }
proc limits::structure::bar_poly {d side} { dict create shapes [list [list paint poly POLY 0 0 $d [bar_len $d]]] }
proc limits::structure::gap_poly {d side} {
    set w [r poly_width]; set l [bar_len $w]
    dict create shapes [list [list paint poly POLY 0 0 $w $l] [list paint poly POLY [expr {$w + $d}] 0 [expr {2*$w + $d}] $l]]
}
proc limits::structure::poly_licon {d side} {
    set c [r contact]
    dict create shapes [list [pad_over 0 0 $c $c $d] [li_over 0 0 $c $c] [list paint polycont PC 0 0 $c $c]]
}
# a poly contact D wide: Magic draws no cut below the contact size, the kit deck gets one
proc limits::structure::licon_size {d side} {
    set c [r contact]
    dict create shapes [list [pad_over 0 0 $d $c] [li_over 0 0 $d $c] [list paint polycont PC 0 0 $d $c]] \
        raw [list [concat $limits::gds_licon 0 0 $d $c]]
}
proc limits::structure::gap_licon {d side} {
    set c [r contact]; set x2 [expr {2*$c + $d}]
    dict create shapes [list [pad_over 0 0 $x2 $c] [li_over 0 0 $x2 $c] \
        [list paint polycont PC 0 0 $c $c] [list paint polycont PC [expr {$c + $d}] 0 $x2 $c]]
}
# a diff contact D from a gate (the nfet's source side)
proc limits::structure::licon_gate {d side} {
    set c [r contact]; set e [r diff_enc_licon]
    lassign [nfet [expr {$d + $c + $e}] [r diff_ext_poly] [r poly_ext_diff] [r poly_ext_diff]] diff gate
    set w [lindex $diff 6]
    set y1 [expr {[ceil_grid [expr {($w - $c) / 2.0}]]}]
    set x1 [expr {-$d - $c}]
    dict create shapes [list $diff $gate [li_over $x1 $y1 [expr {-$d}] [expr {$y1 + $c}]] \
        [list paint ndiffc DC $x1 $y1 [expr {-$d}] [expr {$y1 + $c}]]]
}
# a poly contact D from a diff
proc limits::structure::licon_diff {d side} {
    set c [r contact]; set ey [r poly_enc_pc_y]
    dict create shapes [list [pad_over 0 0 $c $c] [li_over 0 0 $c $c] [list paint polycont PC 0 0 $c $c] \
        [list paint ndiff DIFF_N [expr {$c + $d}] [expr {-$ey}] [expr {$c + $d + [r diff_width]}] [expr {$c + $ey}]]]
}
proc limits::structure::bar_li {d side} { dict create shapes [list [list paint locali LI 0 0 $d [bar_len $d [r li_area]]]] }
proc limits::structure::gap_li {d side} {
    set w [r li_width]; set l [bar_len $w [r li_area]]
    dict create shapes [list [list paint locali LI 0 0 $w $l] [list paint locali LI [expr {$w + $d}] 0 [expr {2*$w + $d}] $l]]
}
proc limits::structure::area_li {d side} {
    lassign [area_sides $d [r li_width] $side] w l
    dict create shapes [list [list paint locali LI 0 0 $w $l]]
}
# li1 over a poly contact by D above and below, by a quarter of li.5 beside it: past, both
# directions fall short of li.5; at, one direction meets it
proc limits::structure::li_licon {d side} {
    set c [r contact]; set ex [expr {[ceil_grid [expr {[r li_enc_licon] / 4.0}]]}]
    dict create shapes [list [pad_over 0 0 $c $c] \
        [list paint locali LI [expr {-$ex}] [expr {-$d}] [expr {$c + $ex}] [expr {$c + $d}]] [list paint polycont PC 0 0 $c $c]]
}
proc limits::structure::mcon_size {d side} {
    set c [r mcon]
    dict create shapes [list [li_over 0 0 $d $c] [m1_over 0 0 $d $c] [list paint viali MCON 0 0 $d $c]] \
        raw [list [concat $limits::gds_mcon 0 0 $d $c]]
}
proc limits::structure::gap_mcon {d side} {
    set c [r mcon]; set x2 [expr {2*$c + $d}]
    dict create shapes [list [li_over 0 0 $x2 $c] [m1_over 0 0 $x2 $c] \
        [list paint viali MCON 0 0 $c $c] [list paint viali MCON [expr {$c + $d}] 0 $x2 $c]]
}
proc limits::structure::bar_m1 {d side} { dict create shapes [list [list paint metal1 M1 0 0 $d [bar_len $d [r m1_area]]]] }
proc limits::structure::gap_m1 {d side} {
    set w [r m1_width]; set l [bar_len $w [r m1_area]]
    dict create shapes [list [list paint metal1 M1 0 0 $w $l] [list paint metal1 M1 [expr {$w + $d}] 0 [expr {2*$w + $d}] $l]]
}
proc limits::structure::area_m1 {d side} {
    lassign [area_sides $d [r m1_width] $side] w l
    dict create shapes [list [list paint metal1 M1 0 0 $w $l]]
}
proc limits::structure::m1_mcon {d side} {
    set c [r mcon]
    dict create shapes [list [li_over 0 0 $c $c] [m1_over 0 0 $c $c $d] [list paint viali MCON 0 0 $c $c]]
}
# the cell's own nwell, at its lower edge: a tab D wide below it, a notch D wide into it,
# and a p diff D inside it
proc limits::structure::nwell_tab {d side} {
    variable ::limits::tab_depth
    dict create fix_y [lindex $::hamsff::nwell_y 0] shapes [list [list paint nwell NWELL_TAB 0 [expr {-$tab_depth}] $d 0]]
}
proc limits::structure::nwell_notch {d side} {
    variable ::limits::notch_depth
    dict create fix_y [lindex $::hamsff::nwell_y 0] shapes [list [list erase nwell NOTCH 0 0 $d $notch_depth]]
}
proc limits::structure::nwell_pdiff {d side} {
    set a [r diff_space]
    dict create fix_y [lindex $::hamsff::nwell_y 0] shapes [list [list paint pdiff DIFF_P 0 $d $a [expr {$d + $a}]]]
}

# ---- the cell as drawn: its rectangles by group (grid units) -----------------------------
proc limits::read_cell {cell} {
    set f [open [file join $::top build cells $cell $cell.mag]]; set text [read $f]; close $f
    set rects [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            foreach g [groups_of $layer] { dict lappend rects $g [list $x1 $y1 $x2 $y2] }
        }
        if {[regexp {^string MASKHINTS_LVTN (.*)$} $line -> v]} {
            foreach {x1 y1 x2 y2} $v { dict lappend rects LVTN [list $x1 $y1 $x2 $y2] }
        }
        if {[regexp {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $line -> w h]} { dict set rects BBOX [list $w $h] }
    }
    # the .mag unit must be the grid: the cell's box against the width its facts give
    set f [open [file join $::top build cells $cell $cell.facts]]; set facts [read $f]; close $f
    if {![dict exists $rects BBOX] || [lindex [dict get $rects BBOX] 0] != [u [dict get $facts width]]} {
        error "$cell.mag: its units are not the manufacturing grid (or it has no FIXED_BBOX)"
    }
    return $rects
}

# The cell's rectangles where it sits in its array (its planted place PLANTED of the
# layout PLACED, testbed_layout), with those of the cells around it in its frame; a tap
# column is an obstacle to every group (its shapes are the kit's).
proc limits::in_context {cell placed planted} {
    variable reach
    set own [read_cell_cached $cell]
    lassign [lindex $placed $planted] - - x0 y0
    set x0 [u $x0]; set y0 [u $y0]
    lassign [dict get $own BBOX] W H
    set near [u $reach]
    set rects [dict create BBOX [list $W $H]]
    set i -1
    foreach p $placed {
        incr i
        lassign $p c orient x y w h
        lassign [lmap v [list $x $y $w $h] {u $v}] x y w h
        set x [expr {$x - $x0}]; set y [expr {$y - $y0}]
        if {$x > $W + $near || $x + $w < -$near || $y > $H + $near || $y + $h < -$near} continue
        if {$c eq "TAP"} {
            foreach g {DIFF NDIFF PDIFF POLY PC LICON LI MCON M1 NWELL LVTN} { dict lappend rects $g [list $x $y [expr {$x + $w}] [expr {$y + $h}]] }
            continue
        }
        dict for {g rs} $own {
            if {$g eq "BBOX"} continue
            foreach r $rs {
                lassign $r a b c2 d
                switch $orient {
                    N   { set t [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c2}] [expr {$y + $d}]] }
                    h   { set t [list [expr {$x + $w - $c2}] [expr {$y + $b}] [expr {$x + $w - $a}] [expr {$y + $d}]] }
                    v   { set t [list [expr {$x + $a}] [expr {$y + $h - $d}] [expr {$x + $c2}] [expr {$y + $h - $b}]] }
                    180 { set t [list [expr {$x + $w - $c2}] [expr {$y + $h - $d}] [expr {$x + $w - $a}] [expr {$y + $h - $b}]] }
                }
                lassign $t tx1 ty1 tx2 ty2
                if {$tx1 > $W + $near || $tx2 < -$near || $ty1 > $H + $near || $ty2 < -$near} continue
                dict lappend rects $g $t
            }
        }
    }
    return $rects
}

# ---- where a structure fits ----------------------------------------------------------------
# The lowest, then leftmost origin (grid units) at which every shape lies inside the cell,
# where its group may, and keeps its keep-out from RECTS (in_context): "" when there is none.
proc limits::find_spot {structure rects} {
    lassign [dict get $rects BBOX] W H
    set forbid {}
    set dx1 -1e9; set dx2 1e9
    foreach row {A B} { set dy($row) [list -1e9 1e9] }
    foreach s [dict get $structure shapes] {
        lassign $s op layer g x1 y1 x2 y2
        lassign [lmap v [list $x1 $y1 $x2 $y2] {u $v}] x1 y1 x2 y2
        foreach {eg k} [keepout $g] {
            set k [u $k]
            if {![dict exists $rects $eg]} continue
            foreach r [dict get $rects $eg] {
                lassign $r rx1 ry1 rx2 ry2
                lappend forbid [list [expr {$rx1 - $k - $x2}] [expr {$ry1 - $k - $y2}] [expr {$rx2 + $k - $x1}] [expr {$ry2 + $k - $y1}]]
            }
        }
        # a change to the nwell edge keeps clear of the neighbours' nwell, which reaches
        # well_overhang into the cell
        set m [expr {$g in {NWELL_TAB NOTCH} ? [u $::hamsff::well_overhang] : 0}]
        set dx1 [expr {max($dx1, $m - $x1)}]
        set dx2 [expr {min($dx2, $W - $m - $x2)}]
        set yr [y_range $g]
        foreach row {A B} {
            lassign $dy($row) lo hi
            set lo [expr {max($lo, -$y1)}]
            set hi [expr {min($hi, $H - $y2)}]
            if {$yr ne ""} {
                lassign [lmap v $yr {u $v}] a b
                if {$row eq "B"} { lassign [list [expr {$H - $b}] [expr {$H - $a}]] a b }
                set lo [expr {max($lo, $a - $y1)}]
                set hi [expr {min($hi, $b - $y2)}]
            }
            set dy($row) [list $lo $hi]
        }
    }
    if {[dict exists $structure fix_y]} {
        set fy [u [dict get $structure fix_y]]
        lassign $dy(A) lo hi
        set dy(A) [expr {$fy >= $lo && $fy <= $hi ? [list $fy $fy] : [list 1 0]}]
        unset dy(B)
    }
    foreach row [lsort [array names dy]] {
        lassign $dy($row) ylo yhi
        if {$ylo > $yhi || $dx1 > $dx2} continue
        set ys [list $ylo]
        foreach f $forbid { set y [lindex $f 3]; if {$y > $ylo && $y <= $yhi} { lappend ys $y } }
        foreach y [lsort -integer -unique $ys] {
            set spans {}
            foreach f $forbid {
                lassign $f fx1 fy1 fx2 fy2
                if {$fy1 < $y && $y < $fy2} { lappend spans [list $fx1 $fx2] }
            }
            set x $dx1
            foreach sp [lsort -integer -index 0 $spans] {
                lassign $sp a b
                if {$a < $x && $x < $b} { set x $b }
            }
            if {$x <= $dx2} { return [list $x $y] }
        }
    }
    return ""
}

# ---- drawing and checking -------------------------------------------------------------------
proc limits::draw {structure ox oy} {
    foreach s [dict get $structure shapes] {
        lassign $s op layer g x1 y1 x2 y2
        box values [um [expr {[u $x1] + $ox}]]um [um [expr {[u $y1] + $oy}]]um [um [expr {[u $x2] + $ox}]]um [um [expr {[u $y2] + $oy}]]um
        $op $layer
    }
}
# Magic's rule name in a drc message: the last parenthesised part
proc limits::rule_of {msg} {
    if {[regexp {\(([^()]*)\)\s*$} $msg -> n]} { return $n }
    return $msg
}
proc limits::report {args} { variable out; puts $out $args; flush $out }

# One case side: draw, place in a copy of the array, check; returns 1 if placed.
proc limits::plant {id side c cell outdir} {
    variable arrays; variable extent
    set key [dict get $c key]
    set d [r $key]
    if {[dict get $c kind] ne "area" && $side eq "past"} { set d [expr {$d - $::hamsff::mfg_grid}] }
    set shape [dict get $c shape]
    set s [structure::$shape $d $side]
    # both sides in the same spot: find it for the two together
    set both [dict merge [structure::$shape [r $key] at] [dict create shapes [concat \
        [dict get [structure::$shape [r $key] at] shapes] [dict get $s shapes]]]]
    # the array with the copy in the place of its N cell of the third row: cells of the
    # array abut it left, below and above, a tap column on its right
    set copy ${cell}__${id}_$side
    set ::testbed_width($copy) $cell
    set rows [array_rows $cell]
    lset rows 2 2 [list $copy N]
    set placed [testbed_layout $rows]
    set planted [lsearch -index 0 $placed $copy]
    foreach p $placed {
        lassign $p - - x y w h
        set extent [expr {max($extent, $x + $w, $y + $h)}]
    }
    set spot [find_spot $both [in_context $cell $placed $planted]]
    if {$spot eq ""} { return 0 }
    lassign $spot ox oy
    file copy -force [file join $::top build cells $cell $cell.mag] [file join $outdir $copy.mag]
    load $copy -silent
    draw $s $ox $oy
    # a cell edited in this session has its own paint checked only as the edit cell; the
    # array's check then lists its errors with the array's
    select top cell
    drc check; drc catchup
    save $copy
    if {[dict exists $s raw]} {
        foreach rw [dict get $s raw] {
            lassign $rw gl gt x1 y1 x2 y2
            report raw $copy $gl $gt [um [expr {[u $x1] + $ox}]] [um [expr {[u $y1] + $oy}]] [um [expr {[u $x2] + $ox}]] [um [expr {[u $y2] + $oy}]]
        }
    }
    set arr lim_${id}_$side
    file delete -force $arr.mag
    load $arr -silent
    testbed_place $rows
    select top cell
    save $arr
    lassign [lindex $placed $planted] - - px py pw ph
    report case $id $side $cell $copy $arr [lmap v [list $px $py [expr {$px + $pw}] [expr {$py + $ph}]] {format %.3f $v}]
    expand
    drc check; drc catchup
    foreach {msg boxes} [drc listall why] {
        report magic $id $side [rule_of $msg] [llength $boxes] [lmap b $boxes {lmap v $b {format %.3f $v}}]
    }
    lappend arrays $arr
    return 1
}
proc limits::read_cell_cached {cell} {
    variable cells_read
    if {![info exists cells_read($cell)]} { set cells_read($cell) [read_cell $cell] }
    return $cells_read($cell)
}

if {[catch {
    lassign [lrange $argv [lsearch $argv *plant_drc_limits.tcl]+1 end] outdir
    set cells [lrange $argv [lsearch $argv *plant_drc_limits.tcl]+2 end]
    set outdir [file normalize $outdir]
    file mkdir $outdir
    cd $outdir
    set limits::out [open limits_magic.txt w]
    drc style drc(full)
    drc euclidean on
    # drc listall gives its boxes in these units
    units microns
    set limits::arrays {}
    # the library's other built cells, for a case none of CELLS has room for
    set others {}
    foreach d [lsort [glob -nocomplain -type d [file join $top build cells hamsff__*]]] {
        set c [file tail $d]
        if {$c ni $cells && [file exists [file join $d $c.mag]] && [file exists [file join $d $c.facts]]} { lappend others $c }
    }
    foreach c [concat $cells $others] { addpath [file join $top build cells $c] }
    set k 0
    foreach c $drc_limit_cases {
        set id [dict get $c key]
        set n [llength $cells]
        set order [concat [lrange $cells [expr {$k % $n}] end] [lrange $cells 0 [expr {$k % $n - 1}]] $others]
        foreach side {past at} {
            set placed 0
            foreach cell $order {
                if {[limits::plant $id $side $c $cell $outdir]} { set placed 1; break }
            }
            if {!$placed} { limits::report noroom $id $side "no room in [join $order {, }]" }
        }
        incr k
    }
    # every case array in one layout for the kit deck, far apart
    load hamsff_drc_limits -silent
    set n [llength $limits::arrays]
    set per_row [expr {int(ceil(sqrt($n)))}]
    set pitch [expr {$limits::extent + $limits::gap}]
    set i 0
    foreach a $limits::arrays {
        getcell $a child 0 0 parent [format %.3fum [expr {($i % $per_row) * $pitch}]] [format %.3fum [expr {($i / $per_row) * $pitch}]]
        incr i
    }
    select top cell
    save hamsff_drc_limits
    gds write hamsff_drc_limits_magic.gds
    limits::report end
    close $limits::out
} err]} { puts stderr "plant_drc_limits: $::errorInfo"; exit 1 }
quit -noprompt
