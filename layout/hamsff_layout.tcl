# hamsff layout library (runs inside Magic with the sky130A tech loaded).
#
# A cell is described by two rows of columns (row A below VPWR, row B above it,
# mirrored).  Columns alternate contact / gate, starting with a contact column:
#   {c NNET PNET}  diffusion contacts (or a plain li1 strip where there is no diffusion);
#                  "|NET" is a li1 strip with no contact (a feed-through over the band);
#                  in a gate column "|NET" is such a strip where the side has no gate
#   {g NGATE PGATE} a gate; "-" = no device on that side, "=" = diffusion passes, no gate
# Where NGATE and PGATE are both nets they must be the same net (one poly).
# The library paints devices, li1 strips per column, met1 tracks per net and row,
# rails, wells, implants, labels and ports.  A cell script only gives its columns.

source [file join [file dirname [info script]] .. tech hamsff_tech.tcl]

namespace eval hamsff {
    variable facts
}

proc hamsff::um {v} { return [format %.3fum $v] }
proc hamsff::on_grid {v} { return [expr {round($v / 0.005) * 0.005}] }

# Paint LAYER on rectangle x1 y1 x2 y2 (um).
proc hamsff::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Row A y -> absolute y for row r (B mirrors about the VPWR rail).
proc hamsff::ry {row y} {
    variable cell_height
    if {$row eq "A"} { return $y }
    return [expr {$cell_height - $y}]
}
# Rectangle in row coordinates, painted in absolute ones.
proc hamsff::rrect {layer row x1 y1 x2 y2} {
    set a [ry $row $y1]; set b [ry $row $y2]
    rect $layer $x1 [expr {min($a,$b)}] $x2 [expr {max($a,$b)}]
}

proc hamsff::band {side} {
    variable ndiff_y; variable pdiff_y
    return [expr {$side eq "n" ? $ndiff_y : $pdiff_y}]
}

proc hamsff::is_net {v} { return [expr {$v ne "-" && $v ne "="}] }
proc hamsff::is_supply {net} { return [expr {$net in {VPWR VGND}}] }

# ---------------------------------------------------------------------------
# Column x positions and cell width.
proc hamsff::place_columns {ncol} {
    variable column_pitch; variable edge_margin; variable site_width
    set span [expr {$column_pitch * ($ncol - 1)}]
    set sites [expr {int(ceil(($span + 2 * $edge_margin) / $site_width - 1e-9))}]
    set width [on_grid [expr {$sites * $site_width}]]
    set x0 [on_grid [expr {($width - $span) / 2.0}]]
    set xs {}
    for {set k 0} {$k < $ncol} {incr k} { lappend xs [on_grid [expr {$x0 + $k * $column_pitch}]] }
    return [list $width $xs]
}

# ---------------------------------------------------------------------------
# Devices of one row side: diffusion, contacts and gates.  Returns li1 parts
# {column net lo hi} in row coordinates.
proc hamsff::paint_row_side {row side cols xs} {
    variable rule; variable gate_length; variable gate_contact_y
    lassign [band $side] lo hi
    set idx [expr {$side eq "n" ? 1 : 2}]
    set dtype [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set ctype [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set half [expr {$rule(contact) / 2.0}]
    set dext [expr {$half + $rule(diff_enc_licon)}]
    set ncol [llength $cols]
    set hasdiff [lrepeat $ncol 0]
    # diffusion under every gate column that carries a device or a pass
    for {set k 1} {$k < $ncol} {incr k 2} {
        set v [lindex $cols $k $idx]
        if {$v eq "-" || [string match |* $v]} continue
        if {$k + 1 >= $ncol} { error "gate column $k at the row end" }
        rrect $dtype $row [expr {[lindex $xs [expr {$k-1}]] - $dext}] $lo \
            [expr {[lindex $xs [expr {$k+1}]] + $dext}] $hi
        lset hasdiff [expr {$k-1}] 1; lset hasdiff $k 1; lset hasdiff [expr {$k+1}] 1
    }
    set parts {}
    for {set k 0} {$k < $ncol} {incr k} {
        set x [lindex $xs $k]
        set col [lindex $cols $k]
        set v [lindex $col $idx]
        if {[lindex $col 0] eq "c"} {
            if {![is_net $v]} continue
            set feed [string match |* $v]
            set v [string trimleft $v |]
            set lilo [expr {$lo + $rule(diff_enc_licon) - $rule(li_enc_licon)}]
            set lihi [expr {$hi - $rule(diff_enc_licon) + $rule(li_enc_licon)}]
            if {[lindex $hasdiff $k] && !$feed} {
                rrect $ctype $row [expr {$x - $half}] [expr {$lo + $rule(diff_enc_licon)}] \
                    [expr {$x + $half}] [expr {$hi - $rule(diff_enc_licon)}]
            }
            lappend parts [list $k $v $lilo $lihi]
        } elseif {[string match |* $v]} {
            # a gate column without a gate may carry a li1 feed-through over the band
            lappend parts [list $k [string trimleft $v |] \
                [expr {$lo + $rule(diff_enc_licon) - $rule(li_enc_licon)}] [expr {$hi - $rule(diff_enc_licon) + $rule(li_enc_licon)}]]
        } elseif {[is_net $v]} {
            # gate: poly from the outer end cap to the gate contact in the gap
            set hl [expr {$gate_length / 2.0}]
            if {$side eq "n"} {
                rrect poly $row [expr {$x-$hl}] [expr {$lo - $rule(poly_ext_diff)}] [expr {$x+$hl}] $gate_contact_y
            } else {
                rrect poly $row [expr {$x-$hl}] $gate_contact_y [expr {$x+$hl}] [expr {$hi + $rule(poly_ext_diff)}]
            }
            # the device flavour of the gate (poly over diffusion), from the technology file
            variable device_type
            rrect [dict get $device_type $side] $row [expr {$x-$hl}] $lo [expr {$x+$hl}] $hi
        }
    }
    return $parts
}

# Gate contacts of one row; returns li1 parts.
proc hamsff::paint_gate_contacts {row cols xs} {
    variable rule; variable gate_contact_y
    set half [expr {$rule(contact) / 2.0}]
    set parts {}
    for {set k 1} {$k < [llength $cols]} {incr k 2} {
        lassign [lindex $cols $k] - ng pg
        set nets [lsort -unique [lmap v [list $ng $pg] {expr {[is_net $v] && ![string match |* $v] ? $v : [continue]}}]]
        if {[llength $nets] == 0} continue
        if {[llength $nets] > 1} { error "row $row column $k: n gate $ng and p gate $pg differ" }
        set x [lindex $xs $k]; set y $gate_contact_y
        rrect poly $row [expr {$x - $half - $rule(poly_enc_pc_x)}] [expr {$y - $half - $rule(poly_enc_pc_y)}] \
            [expr {$x + $half + $rule(poly_enc_pc_x)}] [expr {$y + $half + $rule(poly_enc_pc_y)}]
        rrect polycont $row [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        lappend parts [list $k [lindex $nets 0] [expr {$y - 0.17}] [expr {$y + 0.17}]]
    }
    return $parts
}

# ---------------------------------------------------------------------------
# li1 segments: parts of one column, bottom to top in absolute y, merged by net.
# Each segment gets the y range it may grow into (half way to its neighbours).
proc hamsff::column_segments {parts_by_col xs} {
    variable rule; variable rails; variable cell_height; variable row_height
    set segs {}
    dict for {k parts} $parts_by_col {
        set parts [lsort -real -index 1 $parts]
        set merged {}
        foreach p $parts {
            lassign $p net lo hi rowtag
            if {[is_supply $net]} {
                # supply strips run to their rail
                foreach {rn ry} $rails {
                    if {$rn ne $net} continue
                    if {abs($ry - ($lo+$hi)/2.0) < $row_height} {
                        set lo [expr {min($lo, $ry - 0.085)}]; set hi [expr {max($hi, $ry + 0.085)}]
                    }
                }
            }
            if {[llength $merged] && [lindex $merged end 0] eq $net} {
                lassign [lindex $merged end] n0 lo0 hi0 rows0
                lset merged end [list $net $lo0 [expr {max($hi0,$hi)}] [lsort -unique [concat $rows0 $rowtag]]]
            } else {
                lappend merged [list $net $lo $hi $rowtag]
            }
        }
        set n [llength $merged]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $merged $i] net lo hi rows
            set alo -1.0; set ahi [expr {$cell_height + 1.0}]
            # a strip may grow up to one li.3 spacing from its neighbours' natural extent
            if {$i > 0} { set alo [expr {[lindex $merged $i-1 2] + $rule(li_space)}] }
            if {$i < $n-1} { set ahi [expr {[lindex $merged $i+1 1] - $rule(li_space)}] }
            if {$i > 0 && $lo - [lindex $merged $i-1 2] < $rule(li_space) - 1e-6} {
                error "column $k: li1 of [lindex $merged $i-1 0] and $net too close"
            }
            lappend segs [dict create col $k x [lindex $xs $k] net $net lo $lo hi $hi alo $alo ahi $ahi rows $rows mcons {}]
        }
    }
    return $segs
}

# Absolute y of track t in row r.
proc hamsff::track_abs {row t} { variable track_y; return [ry $row [lindex $track_y $t]] }

proc hamsff::reachable {seg row} {
    variable track_y
    set ok {}
    for {set t 0} {$t < [llength $track_y]} {incr t} {
        set y [track_abs $row $t]
        if {$y - 0.085 >= [dict get $seg alo] - 1e-6 && $y + 0.085 <= [dict get $seg ahi] + 1e-6} { lappend ok $t }
    }
    return $ok
}

# Backtracking track assignment for one row.  items: list of {net x1 x2 options}.
proc hamsff::assign_tracks {items {chosen {}}} {
    variable rule
    if {[llength $items] == 0} { return $chosen }
    set item [lindex $items 0]
    lassign $item net x1 x2 options members
    foreach t $options {
        set clash 0
        foreach c $chosen {
            lassign $c cnet cx1 cx2 - cmembers ct
            # one net may reuse a track where its items meet on a shared strip
            set shared [expr {$cnet eq $net && [llength [intersect $members $cmembers]]}]
            if {$ct == $t && !$shared && $x1 < $cx2 + $rule(m1_space) - 1e-6 && $cx1 < $x2 + $rule(m1_space) - 1e-6} { set clash 1; break }
        }
        if {$clash} continue
        set r [assign_tracks [lrange $items 1 end] [concat $chosen [list [list $net $x1 $x2 $options $members $t]]]]
        if {$r ne "FAIL"} { return $r }
    }
    return FAIL
}

# Track items of one net in one row (see route).
proc hamsff::net_items {net mine segs row mode} {
    set items {}
    set reach {}
    foreach i $mine { dict set reach $i [reachable [lindex $segs $i] $row] }
    set main $mine
    if {$mode eq "split"} {
        # a minimum spanning tree over the strips, an edge only where a track reaches both
        set done [list [lindex $mine 0]]
        set todo [lrange $mine 1 end]
        while {[llength $todo]} {
            set best ""; set bestd 1e9
            foreach a $done {
                foreach b $todo {
                    set both [intersect [dict get $reach $a] [dict get $reach $b]]
                    set d [expr {abs([dict get [lindex $segs $a] x] - [dict get [lindex $segs $b] x])}]
                    if {[llength $both] && $d < $bestd} { set best [list $a $b $both]; set bestd $d }
                }
            }
            if {$best eq ""} { error "row $row: no track joins a strip of $net to the rest" }
            lassign $best a b both
            lappend items [track_item $net [list $a $b] $both $segs]
            lappend done $b
            set todo [lsearch -all -inline -not -exact $todo $b]
        }
        return $items
    }
    # strips with no common track: the most constrained joins its nearest partner
    while {[llength $main] > 1} {
        set common {0 1 2 3 4}
        foreach i $main { set common [intersect $common [dict get $reach $i]] }
        if {[llength $common]} break
        set main [lsort -command [list apply {{reach a b} {
            expr {[llength [dict get $reach $a]] - [llength [dict get $reach $b]]}
        }} $reach] $main]
        set t [lindex $main 0]
        set best ""; set bestd 1e9
        foreach p [lrange $main 1 end] {
            set both [intersect [dict get $reach $t] [dict get $reach $p]]
            set d [expr {abs([dict get [lindex $segs $p] x] - [dict get [lindex $segs $t] x])}]
            if {[llength $both] && $d < $bestd} { set best $p; set bestd $d }
        }
        if {$best eq ""} { error "row $row: no track joins a strip of $net to the rest" }
        lappend items [track_item $net [list $t $best] [intersect [dict get $reach $t] [dict get $reach $best]] $segs]
        set main [lrange $main 1 end]
    }
    if {[llength $main] > 1} { lappend items [track_item $net $main $common $segs] }
    return $items
}

# Are all strips of NET connected by the tracks in ROUTES?
proc hamsff::joined {segs routes net} {
    set mine [lsearch -all -exact [lmap s $segs {dict get $s net}] $net]
    if {[llength $mine] < 2 || ![llength $routes]} { return 0 }
    set root [dict create]
    foreach i $mine { dict set root $i $i }
    set changed 1
    while {$changed} {
        set changed 0
        foreach r $routes {
            set m [lindex $r 5]
            if {[lindex $r 0] ne $net} continue
            set low [tcl::mathfunc::min {*}[lmap i $m {dict get $root $i}]]
            foreach i $m { if {[dict get $root $i] != $low} { dict set root $i $low; set changed 1 } }
            # propagate to strips already sharing a root with a member
            dict for {k v} $root { if {[lsearch [lmap i $m {dict get $root $i}] $v] >= 0 && $v != $low} { dict set root $k $low; set changed 1 } }
        }
    }
    return [expr {[llength [lsort -unique [dict values $root]]] == 1}]
}

proc hamsff::intersect {a b} { return [lmap t $a {expr {$t in $b ? $t : [continue]}}] }

# A met1 track item: {net x1 x2 options members}.
proc hamsff::track_item {net members options segs} {
    variable rule
    set h [expr {$rule(contact) / 2.0 + $rule(m1_enc_mcon)}]
    set xl [lmap i $members {dict get [lindex $segs $i] x}]
    return [list $net [expr {[tcl::mathfunc::min {*}$xl] - $h}] [expr {[tcl::mathfunc::max {*}$xl] + $h}] $options $members]
}

# ---------------------------------------------------------------------------
# Route: met1 tracks per net and row; mcons; grow li1 strips to reach them.
proc hamsff::route {segs pins} {
    variable rule; variable track_width
    set seg_half [expr {$rule(contact) / 2.0 + $rule(m1_enc_mcon)}]
    set nets [lsort -unique [lmap s $segs {dict get $s net}]]
    set routes {}
    foreach row {A B} {
      # First try one track per net; if the row does not fit, split every net:
      # each strip that cannot reach all tracks joins its nearest free-reaching strip.
      foreach mode {whole split} {
        set items {}
        foreach net $nets {
            if {[is_supply $net]} continue
            # a net that the first row's tracks already joined needs nothing here
            if {[joined $segs $routes $net]} continue
            set mine {}
            for {set i 0} {$i < [llength $segs]} {incr i} {
                set s [lindex $segs $i]
                if {[dict get $s net] eq $net && $row in [dict get $s rows]} { lappend mine $i }
            }
            if {[llength $mine] < 2} continue
            set items [concat $items [net_items $net $mine $segs $row $mode]]
        }
        # pins with no track yet get a short met1 landing in the row of their first strip
        foreach net $pins {
            if {[lsearch -index 0 $items $net] >= 0 || [lsearch -index 0 $routes $net] >= 0} continue
            set i [lsearch -exact [lmap s $segs {dict get $s net}] $net]
            if {$i < 0} { error "pin $net has no strip" }
            set s [lindex $segs $i]
            if {[lindex [dict get $s rows] 0] ne $row} continue
            set x [dict get $s x]
            lappend items [list $net [expr {$x - $rule(m1_min_len)/2}] [expr {$x + $rule(m1_min_len)/2}] [reachable $s $row] [list $i]]
        }
        # fewest options first
        set items [lsort -command {apply {{a b} {expr {[llength [lindex $a 3]] - [llength [lindex $b 3]]}}}} $items]
        set res [assign_tracks $items]
        if {$res ne "FAIL"} break
      }
        if {$res eq "FAIL"} { error "row $row: track assignment failed for [lmap it $items {format %s:%.2f-%.2f:%s [lindex $it 0] [lindex $it 1] [lindex $it 2] [join [lindex $it 3] ,]}]" }
        foreach r $res {
            lassign $r net x1 x2 - members t
            lappend routes [list $net $row $t $x1 $x2 $members]
        }
    }
    # connectivity: union segments joined by a track; every net must end as one piece
    set parent {}
    for {set i 0} {$i < [llength $segs]} {incr i} { lappend parent $i }
    proc ::hamsff::_find {pvar i} { upvar $pvar p; while {[lindex $p $i] != $i} { set i [lindex $p $i] }; return $i }
    foreach r $routes {
        set m [lindex $r 5]
        foreach i [lrange $m 1 end] { lset parent [_find parent $i] [_find parent [lindex $m 0]] }
    }
    foreach net $nets {
        if {[is_supply $net]} continue
        set roots {}
        foreach i [lsearch -all -exact [lmap s $segs {dict get $s net}] $net] { lappend roots [_find parent $i] }
        if {[llength [lsort -unique $roots]] > 1} { error "net $net is split between rows: add a shared column" }
    }
    # paint tracks and mcons, grow li1
    foreach r $routes {
        lassign $r net row t x1 x2 members
        set y [track_abs $row $t]
        set yh [expr {$track_width / 2.0}]
        rect metal1 $x1 [expr {$y - $yh}] $x2 [expr {$y + $yh}]
        set lastx -1e9
        foreach i [lsort -command [list apply {{segs a b} {
                expr {[dict get [lindex $segs $a] x] < [dict get [lindex $segs $b] x] ? -1 : 1}}} $segs] $members] {
            set s [lindex $segs $i]
            set x [dict get $s x]
            if {$x - $lastx < 0.5} {
                # neighbouring columns are closer than mcon.2 allows: bridge on li1 instead
                rect locali [expr {$lastx + 0.085}] [expr {$y - 0.085}] [expr {$x - 0.085}] [expr {$y + 0.085}]
            } else {
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                set lastx $x
            }
            dict set s lo [expr {min([dict get $s lo], $y - 0.085)}]
            dict set s hi [expr {max([dict get $s hi], $y + 0.085)}]
            lset segs $i $s
        }
    }
    return [list $segs $routes]
}

# ---------------------------------------------------------------------------
proc hamsff::paint_rails_wells {width} {
    variable rails; variable rail_width; variable nwell_y; variable well_overhang
    variable pwell_y; variable cell_height
    variable site_width
    set h [expr {$rail_width / 2.0}]
    foreach {net y} $rails {
        rect metal1 0 [expr {$y - $h}] $width [expr {$y + $h}]
        if {![outer_rail $y]} continue
        # Outer rails are shared with the row above or below, whatever cell sits there:
        # a full-width li1 rail with mcons on the site grid (as hd cells have) matches
        # any neighbour exactly, where mcons on this cell's own column grid would not.
        rect locali 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
        for {set x [expr {$site_width / 2.0}]} {$x < $width} {set x [expr {$x + $site_width}]} {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    rect nwell [expr {-$well_overhang}] [lindex $nwell_y 0] [expr {$width + $well_overhang}] [lindex $nwell_y 1]
    foreach row {A B} { rrect pwell $row 0 [lindex $pwell_y 0] $width [lindex $pwell_y 1] }
}

proc hamsff::outer_rail {y} {
    variable cell_height
    return [expr {abs($y) < 1e-6 || abs($y - $cell_height) < 1e-6}]
}

proc hamsff::paint_supply_mcons {segs} {
    variable rails
    foreach s $segs {
        set net [dict get $s net]
        if {![is_supply $net]} continue
        set x [dict get $s x]
        foreach {rn ry} $rails {
            if {[outer_rail $ry]} continue   ;# joined by the li1 rail instead
            if {$rn eq $net && $ry >= [dict get $s lo] - 1e-6 && $ry <= [dict get $s hi] + 1e-6} {
                rect mcon [expr {$x - 0.085}] [expr {$ry - 0.085}] [expr {$x + 0.085}] [expr {$ry + 0.085}]
            }
        }
    }
}

# Label a pin on its whole shape (lef write takes the label box as the port).
proc hamsff::pin {name layer x1 y1 x2 y2 index class use} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# A signal pin is its met1 track segment.
proc hamsff::signal_pin {name dir routes idx} {
    variable track_width
    set r [lsearch -inline -index 0 $routes $name]
    if {$r eq ""} { error "pin $name has no met1 track" }
    lassign $r - row t x1 x2
    set y [track_abs $row $t]
    pin $name metal1 $x1 [expr {$y - $track_width/2}] $x2 [expr {$y + $track_width/2}] $idx $dir signal
    variable pin_boxes
    dict set pin_boxes $name [list $x1 [expr {$y - $track_width/2}] $x2 [expr {$y + $track_width/2}]]
}

# ---------------------------------------------------------------------------
# Build a cell.  pins: ordered list {NAME direction ...} of signal pins.
proc hamsff::cell {name pins rowA rowB {options {}}} {
    variable facts; variable rails; variable rail_width; variable nwell_y
    variable well_overhang; variable pwell_y; variable cell_height; variable track_width
    variable nsdm_y; variable psdm_y; variable site_name; variable device_type
    if {[llength $rowA] != [llength $rowB]} { error "rows A and B must have the same column count" }
    lassign [place_columns [llength $rowA]] width xs
    # start from an empty cell (a stale .mag of the same name must not be read)
    load $name -silent -force
    select top cell; delete
    set parts_by_col {}
    foreach row {A B} cols [list $rowA $rowB] {
        foreach side {n p} {
            foreach p [paint_row_side $row $side $cols $xs] {
                lassign $p k net lo hi
                set a [ry $row $lo]; set b [ry $row $hi]
                dict lappend parts_by_col $k [list $net [expr {min($a,$b)}] [expr {max($a,$b)}] $row]
            }
        }
        foreach p [paint_gate_contacts $row $cols $xs] {
            lassign $p k net lo hi
            set a [ry $row $lo]; set b [ry $row $hi]
            dict lappend parts_by_col $k [list $net [expr {min($a,$b)}] [expr {max($a,$b)}] $row]
        }
    }
    set segs [column_segments $parts_by_col $xs]
    set pin_names [dict keys $pins]
    lassign [route $segs $pin_names] segs routes
    foreach s $segs {
        set x [dict get $s x]
        rect locali [expr {$x - 0.085}] [dict get $s lo] [expr {$x + 0.085}] [dict get $s hi]
    }
    paint_supply_mcons $segs
    paint_rails_wells $width

    # Port numbers in the kit's order: inputs, VGND VNB VPB VPWR, outputs.
    # Labels are made large-first: Magic's "port make" refuses a box that holds
    # another label whole.
    set inputs {}; set outputs {}
    foreach {pname dir} $pins { if {$dir eq "input"} { lappend inputs $pname } else { lappend outputs $pname $dir } }
    set base [llength $inputs]
    set h [expr {$rail_width / 2.0}]
    foreach row {A B} {
        set a [ry $row [lindex $pwell_y 0]]; set b [ry $row [lindex $pwell_y 1]]
        pin VNB pwell 0 [expr {min($a,$b)}] $width [expr {max($a,$b)}] [expr {$base + 2}] bidirectional ground
    }
    pin VPB nwell [expr {-$well_overhang}] [lindex $nwell_y 0] [expr {$width + $well_overhang}] [lindex $nwell_y 1] [expr {$base + 3}] bidirectional power
    foreach {rn y} $rails {
        set idx [expr {$rn eq "VGND" ? $base + 1 : $base + 4}]
        set use [expr {$rn eq "VGND" ? "ground" : "power"}]
        pin $rn metal1 0 [expr {$y-$h}] $width [expr {$y+$h}] $idx bidirectional $use
    }
    variable pin_boxes {}
    set idx 1
    foreach pname $inputs { signal_pin $pname input $routes $idx; incr idx }
    set idx [expr {$base + 5}]
    foreach {pname dir} $outputs { signal_pin $pname $dir $routes $idx; incr idx }

    # properties: fixed bbox, LEF site/class, full-width implants (5 nm internal units)
    units internal
    set W [expr {round($width / 0.005)}]
    set H [expr {round($cell_height / 0.005)}]
    property FIXED_BBOX "0 0 $W $H"
    property LEFclass CORE
    property LEFsite $site_name
    property LEFsymmetry "X Y"
    set n0 [expr {round([lindex $nsdm_y 0]/0.005)}]; set n1 [expr {round([lindex $nsdm_y 1]/0.005)}]
    set p0 [expr {round([lindex $psdm_y 0]/0.005)}]; set p1 [expr {round([lindex $psdm_y 1]/0.005)}]
    property MASKHINTS_NSDM 0 $n0 $W $n1 0 [expr {$H - $n1}] $W [expr {$H - $n0}]
    property MASKHINTS_PSDM 0 $p0 $W $p1
    variable lvtn_y
    if {[string match *lvt [dict get $device_type n]]} {
        set l0 [expr {round([lindex $lvtn_y 0]/0.005)}]; set l1 [expr {round([lindex $lvtn_y 1]/0.005)}]
        property MASKHINTS_LVTN 0 $l0 $W $l1 0 [expr {$H - $l1}] $W [expr {$H - $l0}]
    }
    units microns

    # facts the tests use to plant faults: gate columns with their x, tracks per net
    set gates {}
    foreach row {A B} cols [list $rowA $rowB] {
        for {set k 1} {$k < [llength $cols]} {incr k 2} {
            lassign [lindex $cols $k] - ng pg
            if {[is_net $ng]} { lappend gates [list $row [lindex $xs $k] $ng] }
        }
    }
    # each route with the x of the strips it joins
    set tracks {}
    foreach r $routes {
        lassign $r net row t x1 x2 members
        lappend tracks [list $net $row [track_abs $row $t] [lmap i $members {dict get [lindex $segs $i] x}]]
    }
    set facts [dict merge [dict create width $width gates $gates tracks $tracks pins $pin_boxes] $options]
    return $facts
}

# Save the views of the current cell into DIR (mag, gds, facts).
proc hamsff::write_views {name dir} {
    variable facts
    file mkdir $dir
    select top cell
    # save from inside DIR: "save DIR/NAME" would rename the cell to the path
    set here [pwd]
    cd $dir
    save $name
    gds write $name.gds
    cd $here
    set f [open [file join $dir $name.facts] w]
    puts $f $facts
    close $f
}
