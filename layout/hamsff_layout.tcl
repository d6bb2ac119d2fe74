# hamsff layout library (runs inside Magic with the sky130A tech loaded).
#
# A cell is described by two rows of columns (row A below VPWR, row B above it,
# mirrored).  Columns alternate contact / gate, starting with a contact column:
#   {c NNET PNET}  diffusion contacts (or a plain li1 strip where there is no diffusion);
#                  "|NET" is a li1 strip with no contact (a feed-through over the band);
#                  in a gate column "|NET" is such a strip where the side has no gate
#   {g NGATE PGATE ?ROLE? ?PROLE?} a gate; "-" = no device on that side, "=" = diffusion
#                  passes, no gate.  ROLE names the devices' sizes (PROLE, if given, those
#                  of the p side), one of the technology's device_roles; no role: "default".
# Where NGATE and PGATE are both nets they must be the same net (one poly).
# Device sizes: the cell's options may hold "devices {ROLE {n {FLAVOUR W L} p {...}} ...}";
# a role or side not given there falls back to the role "default", then to the
# technology's device_default.  Implant mask hints (LVTN, HVTP) follow the flavours.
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
# Device sizes.  cell_devices: the cell's "devices" option (role -> side -> spec).
# devices_override: when set (the device study, scripts/build_cell.tcl DEVICES), it replaces every
# cell's "devices" option, so one layout script draws each candidate's widths.
namespace eval hamsff { variable cell_devices {}; variable drawn_gates {}; variable devices_override {} }

# The role of a gate column's device on SIDE ("" = default).
proc hamsff::col_role {col side} {
    if {$side eq "p" && [llength $col] > 4} { return [lindex $col 4] }
    return [lindex $col 3]
}

# {flavour W L} of ROLE's device on SIDE, checked against the band and the rules.
proc hamsff::device {role side} {
    variable cell_devices; variable device_default
    set spec [dict get $device_default $side]
    foreach r [list default $role] {
        if {$r ne "" && [dict exists $cell_devices $r $side]} { set spec [dict get $cell_devices $r $side] }
    }
    variable device_roles
    if {$role ne "" && $role ni [concat default $device_roles]} {
        error "gate role '$role' is not one of the device roles ([join $device_roles {, }])"
    }
    check_device $spec $side $role
    return $spec
}

proc hamsff::check_device {spec side role} {
    variable flavours; variable rule; variable column_pitch
    if {$role eq ""} { set role default }
    if {[llength $spec] != 3} { error "role $role side $side: device '$spec' is not {flavour W L}" }
    lassign $spec fl w l
    if {![dict exists $flavours $fl]} { error "role $role: unknown flavour $fl (known: [dict keys $flavours])" }
    if {[dict get $flavours $fl side] ne $side} { error "role $role: $fl on the $side side" }
    if {$l < [dict get $flavours $fl min_l] - 1e-9} { error "role $role: $fl L=$l below [dict get $flavours $fl min_l]" }
    # a gate between two contact columns: licon.11 to the diffusion contacts
    set lmax [expr {2 * ($column_pitch - $rule(contact)/2.0 - $rule(licon_poly_space))}]
    if {$l > $lmax + 1e-9} { error "role $role: L=$l above [format %.3f $lmax] (contact columns at pitch $column_pitch)" }
    set wmin [expr {$rule(contact) + 2 * $rule(diff_enc_licon)}]
    set wmax [max_width $side]
    if {$w < $wmin - 1e-9 || $w > $wmax + 1e-9} { error "role $role: $side W=$w outside [format %.3f..%.3f $wmin $wmax] (band)" }
    if {abs($w / 0.005 - round($w / 0.005)) > 1e-6 || abs($l / 0.005 - round($l / 0.005)) > 1e-6} {
        error "role $role: W=$w L=$l off the 5 nm grid"
    }
}

# The widest device a band takes: from its rail-side edge to the gate-contact row
# (licon.14), the implant edge (nsdm/psdm enclosure) and, for pfets, the nwell edge.
proc hamsff::max_width {side} {
    variable rule; variable gate_contact_y; variable nsdm_y; variable psdm_y; variable nwell_y
    lassign [band $side] lo hi
    set half [expr {$rule(contact) / 2.0}]
    if {$side eq "n"} {
        set top [expr {min($gate_contact_y - $half - $rule(pc_diff_space), [lindex $nsdm_y 1] - $rule(sdm_enc_diff))}]
        return [on_grid [expr {$top - $lo}]]
    }
    set bot [expr {max($gate_contact_y + $half + $rule(pc_diff_space), [lindex $psdm_y 0] + $rule(sdm_enc_diff),
                       [lindex $nwell_y 0] + $rule(nwell_enc_pdiff))}]
    return [on_grid [expr {$hi - $bot}]]
}

# Diffusion y range of a device of width W on SIDE (row coordinates).
proc hamsff::device_y {side w} {
    lassign [band $side] lo hi
    if {$side eq "n"} { return [list $lo [on_grid [expr {$lo + $w}]]] }
    return [list [on_grid [expr {$hi - $w}]] $hi]
}

# ---------------------------------------------------------------------------
# Devices of one row side: diffusion, contacts and gates.  Returns li1 parts
# {column net lo hi} in row coordinates.
proc hamsff::paint_row_side {row side cols xs} {
    variable rule; variable gate_contact_y; variable flavours; variable drawn_gates
    lassign [band $side] lo hi
    set idx [expr {$side eq "n" ? 1 : 2}]
    set dtype [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set ctype [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set half [expr {$rule(contact) / 2.0}]
    set dext [expr {$half + $rule(diff_enc_licon)}]
    set ncol [llength $cols]
    # diffusion y range per column (contact columns: the union of their neighbours')
    set dy [lrepeat $ncol {}]
    # diffusion under every gate column that carries a device or a pass
    for {set k 1} {$k < $ncol} {incr k 2} {
        set col [lindex $cols $k]
        set v [lindex $col $idx]
        if {$v eq "-" || [string match |* $v]} continue
        if {$k + 1 >= $ncol} { error "gate column $k at the row end" }
        lassign [device [col_role $col $side] $side] - w
        lassign [device_y $side $w] y1 y2
        rrect $dtype $row [expr {[lindex $xs [expr {$k-1}]] - $dext}] $y1 \
            [expr {[lindex $xs [expr {$k+1}]] + $dext}] $y2
        foreach j [list [expr {$k-1}] $k [expr {$k+1}]] {
            set r [lindex $dy $j]
            lset dy $j [expr {$r eq "" ? [list $y1 $y2] : [list [expr {min([lindex $r 0],$y1)}] [expr {max([lindex $r 1],$y2)}]]}]
        }
    }
    # a device narrower than the diffusion of a contact column beside it has that
    # column's diffusion step next to its gate: poly.4 between the two
    for {set k 1} {$k < $ncol} {incr k 2} {
        set col [lindex $cols $k]
        if {![is_net [lindex $col $idx]] || [string match |* [lindex $col $idx]]} continue
        lassign [device [col_role $col $side] $side] - w l
        set own [device_y $side $w]
        foreach j [list [expr {$k-1}] [expr {$k+1}]] {
            lassign [lindex $dy $j] j1 j2
            if {$j1 >= [lindex $own 0] - 1e-6 && $j2 <= [lindex $own 1] + 1e-6} continue
            set room [expr {abs([lindex $xs $k] - [lindex $xs $j]) - $dext - $l/2.0}]
            if {$room < $rule(poly_diff_space) - 1e-6} {
                error "row $row $side column $k: W=$w L=$l beside a wider device across column $j: poly.4 needs [format %.3f [expr {$rule(poly_diff_space) - $room}]] um more (give the neighbours one W)"
            }
        }
    }
    # li1 strips cover the band (and any wider diffusion)
    set enc [expr {$rule(diff_enc_licon) - $rule(li_enc_licon)}]
    set parts {}
    for {set k 0} {$k < $ncol} {incr k} {
        set x [lindex $xs $k]
        set col [lindex $cols $k]
        set v [lindex $col $idx]
        set r [lindex $dy $k]
        set lilo [expr {($r eq "" ? $lo : min($lo, [lindex $r 0])) + $enc}]
        set lihi [expr {($r eq "" ? $hi : max($hi, [lindex $r 1])) - $enc}]
        if {[lindex $col 0] eq "c"} {
            if {![is_net $v]} continue
            set feed [string match |* $v]
            set v [string trimleft $v |]
            if {$r ne "" && !$feed} {
                rrect $ctype $row [expr {$x - $half}] [expr {[lindex $r 0] + $rule(diff_enc_licon)}] \
                    [expr {$x + $half}] [expr {[lindex $r 1] - $rule(diff_enc_licon)}]
            }
            lappend parts [list $k $v $lilo $lihi]
        } elseif {[string match |* $v]} {
            # a gate column without a gate may carry a li1 feed-through over the band
            lappend parts [list $k [string trimleft $v |] $lilo $lihi]
        } elseif {[is_net $v]} {
            # gate: poly from the outer end cap to the gate contact in the gap
            lassign [device [col_role $col $side] $side] fl w l
            lassign [device_y $side $w] y1 y2
            set hl [expr {$l / 2.0}]
            if {$side eq "n"} {
                rrect poly $row [expr {$x-$hl}] [expr {$y1 - $rule(poly_ext_diff)}] [expr {$x+$hl}] $gate_contact_y
            } else {
                rrect poly $row [expr {$x-$hl}] $gate_contact_y [expr {$x+$hl}] [expr {$y2 + $rule(poly_ext_diff)}]
            }
            # the device flavour of the gate (poly over diffusion)
            rrect [dict get $flavours $fl type] $row [expr {$x-$hl}] $y1 [expr {$x+$hl}] $y2
            lappend drawn_gates [dict create row $row side $side x $x l $l y1 $y1 y2 $y2 flavour $fl net $v]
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
# Implant mask hints (LVTN, HVTP) from the drawn gates' flavours: layer -> rects
# {x1 y1 x2 y2} absolute.  Magic grows each device's implant itself; the hints make
# what reaches other cells predictable: a row side whose gates all take one implant
# gets a full-width band, out to the cell's outer edge (n) or the VPWR line (p); a
# mixed side gets one rectangle per group of gates (gaps under implant_space closed),
# stretched the same way and to the cell's side edge where it comes near it.  Gaps
# between rectangles under the spacing are bridged; what cannot be bridged, and any
# implant near a gate of another flavour, is an error (reorder the columns).
proc hamsff::implant_hints {width} {
    variable drawn_gates; variable flavours; variable rule; variable row_height
    set enc $rule(implant_enc_gate); set sp $rule(implant_space)
    set rects {}
    foreach row {A B} {
        foreach side {n p} {
            set gs [lmap g $drawn_gates {expr {[dict get $g row] eq $row && [dict get $g side] eq $side ? $g : [continue]}}]
            if {![llength $gs]} continue
            set imps [lsort -unique [lmap g $gs {dict get $flavours [dict get $g flavour] implant}]]
            foreach imp $imps {
                if {$imp eq ""} continue
                set mine [lmap g $gs {expr {[dict get $flavours [dict get $g flavour] implant] eq $imp ? $g : [continue]}}]
                if {[llength $imps] == 1} {
                    set groups [list [list 0 $width $mine]]
                } else {
                    set groups [implant_groups $mine $width]
                }
                foreach grp $groups {
                    lassign $grp x1 x2 members
                    if {$side eq "n"} {
                        set y1 0.0
                        set y2 [expr {[tcl::mathfunc::max {*}[lmap g $members {dict get $g y2}]] + $enc}]
                    } else {
                        set y1 [expr {[tcl::mathfunc::min {*}[lmap g $members {dict get $g y1}]] - $enc}]
                        set y2 $row_height
                    }
                    set a [ry $row $y1]; set b [ry $row $y2]
                    dict lappend rects $imp [lmap v [list $x1 [expr {min($a,$b)}] $x2 [expr {max($a,$b)}]] {on_grid $v}]
                }
            }
        }
    }
    dict for {imp rs} $rects { dict set rects $imp [bridge_implant $imp $rs] }
    check_implants $rects
    return $rects
}

# Gates of one implant on a mixed row side -> groups {x1 x2 gates}.
proc hamsff::implant_groups {gates width} {
    variable rule
    set enc $rule(implant_enc_gate); set sp $rule(implant_space)
    set gates [lsort -real -command [list apply {{a b} {expr {[dict get $a x] < [dict get $b x] ? -1 : 1}}}] $gates]
    set groups {}
    foreach g $gates {
        set x1 [expr {[dict get $g x] - [dict get $g l]/2.0 - $enc}]
        set x2 [expr {[dict get $g x] + [dict get $g l]/2.0 + $enc}]
        if {[llength $groups] && $x1 - [lindex $groups end 1] < $sp - 1e-6} {
            lassign [lindex $groups end] gx1 gx2 gm
            lset groups end [list $gx1 [expr {max($gx2,$x2)}] [concat $gm [list $g]]]
        } else {
            lappend groups [list $x1 $x2 [list $g]]
        }
    }
    # near the cell's side edge: out to it, so a neighbour's band meets it edge to edge
    foreach i [lsearch -all $groups *] {
        lassign [lindex $groups $i] x1 x2 gm
        if {$x1 < $sp - 1e-6} { set x1 0.0 }
        if {$width - $x2 < $sp - 1e-6} { set x2 $width }
        if {$x2 - $x1 < $rule(implant_width) - 1e-6} { error "implant group at x=$x1 narrower than $rule(implant_width)" }
        lset groups $i [list $x1 $x2 $gm]
    }
    return $groups
}

# Close gaps under implant_space between rectangles of one implant that face each
# other over a run of at least implant_width; other near misses are errors.
proc hamsff::bridge_implant {imp rs} {
    variable rule
    set sp $rule(implant_space); set wmin $rule(implant_width)
    set out $rs
    for {set i 0} {$i < [llength $rs]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $rs]} {incr j} {
            lassign [lindex $rs $i] ax1 ay1 ax2 ay2
            lassign [lindex $rs $j] bx1 by1 bx2 by2
            set xo [expr {min($ax2,$bx2) - max($ax1,$bx1)}]
            set yo [expr {min($ay2,$by2) - max($ay1,$by1)}]
            if {$xo > 1e-6 && $yo > 1e-6} continue
            if {$xo > 1e-6 && -$yo < $sp - 1e-6} {
                if {$xo < $wmin - 1e-6} { error "$imp rectangles [lindex $rs $i] and [lindex $rs $j] meet over [format %.3f $xo] um only" }
                if {-$yo > 1e-6} { lappend out [list [expr {max($ax1,$bx1)}] [expr {min($ay2,$by2)}] [expr {min($ax2,$bx2)}] [expr {max($ay1,$by1)}]] }
            } elseif {$yo > 1e-6 && -$xo < $sp - 1e-6} {
                if {$yo < $wmin - 1e-6} { error "$imp rectangles [lindex $rs $i] and [lindex $rs $j] meet over [format %.3f $yo] um only" }
                if {-$xo > 1e-6} { lappend out [list [expr {min($ax2,$bx2)}] [expr {max($ay1,$by1)}] [expr {max($ax1,$bx1)}] [expr {min($ay2,$by2)}]] }
            } elseif {$xo <= 1e-6 && $yo <= 1e-6 && hypot(max(0,-$xo), max(0,-$yo)) < $sp - 1e-6} {
                error "$imp rectangles [lindex $rs $i] and [lindex $rs $j] meet corner to corner"
            }
        }
    }
    return $out
}

# No implant over or near a gate of another flavour; LVTN and HVTP apart.
proc hamsff::check_implants {rects} {
    variable drawn_gates; variable flavours; variable rule
    dict for {imp rs} $rects {
        foreach g $drawn_gates {
            set fl [dict get $g flavour]
            if {[dict get $flavours $fl implant] eq $imp} continue
            if {$imp eq "HVTP" && [dict get $g side] ne "p"} continue
            set sx [expr {$imp eq "LVTN" ? $rule(lvtn_gate_space_sd) : $rule(implant_gate_space)}]
            set sy $rule(implant_gate_space)
            set row [dict get $g row]
            set a [ry $row [dict get $g y1]]; set b [ry $row [dict get $g y2]]
            set gx1 [expr {[dict get $g x] - [dict get $g l]/2.0 - $sx}]; set gx2 [expr {[dict get $g x] + [dict get $g l]/2.0 + $sx}]
            set gy1 [expr {min($a,$b) - $sy}]; set gy2 [expr {max($a,$b) + $sy}]
            foreach r $rs {
                lassign $r x1 y1 x2 y2
                if {$x1 < $gx2 - 1e-6 && $gx1 < $x2 - 1e-6 && $y1 < $gy2 - 1e-6 && $gy1 < $y2 - 1e-6} {
                    error "$imp $r reaches the $fl gate [dict get $g net] at x=[dict get $g x] row $row: reorder the columns"
                }
            }
        }
    }
    if {[dict exists $rects LVTN] && [dict exists $rects HVTP]} {
        foreach a [dict get $rects LVTN] {
            foreach b [dict get $rects HVTP] {
                lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
                set dx [expr {max(0, max($ax1,$bx1) - min($ax2,$bx2))}]
                set dy [expr {max(0, max($ay1,$by1) - min($ay2,$by2))}]
                if {hypot($dx,$dy) < $rule(implant_space) - 1e-6} { error "LVTN $a and HVTP $b closer than $rule(implant_space) (lvtn.9)" }
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Build a cell.  pins: ordered list {NAME direction ...} of signal pins.
proc hamsff::cell {name pins rowA rowB {options {}}} {
    variable facts; variable rails; variable rail_width; variable nwell_y
    variable well_overhang; variable pwell_y; variable cell_height; variable track_width
    variable nsdm_y; variable psdm_y; variable site_name
    variable cell_devices; variable drawn_gates; variable devices_override
    if {[llength $rowA] != [llength $rowB]} { error "rows A and B must have the same column count" }
    set cell_devices [expr {[dict exists $options devices] ? [dict get $options devices] : {}}]
    if {[dict size $devices_override]} { set cell_devices $devices_override }
    variable device_roles
    foreach r [dict keys $cell_devices] {
        if {$r ni [concat default $device_roles]} { error "devices: '$r' is not one of the device roles ([join $device_roles {, }])" }
    }
    set drawn_gates {}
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
    property LEFsymmetry $::hamsff::symmetry
    set n0 [expr {round([lindex $nsdm_y 0]/0.005)}]; set n1 [expr {round([lindex $nsdm_y 1]/0.005)}]
    set p0 [expr {round([lindex $psdm_y 0]/0.005)}]; set p1 [expr {round([lindex $psdm_y 1]/0.005)}]
    property MASKHINTS_NSDM 0 $n0 $W $n1 0 [expr {$H - $n1}] $W [expr {$H - $n0}]
    property MASKHINTS_PSDM 0 $p0 $W $p1
    dict for {layer rects} [implant_hints $width] {
        property MASKHINTS_$layer {*}[lmap v [concat {*}$rects] {expr {round($v / 0.005)}}]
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
