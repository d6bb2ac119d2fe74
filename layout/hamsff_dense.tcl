# hamsff dense cells (issue 10): a cell whose options hold "style dense".
#
# The cell script gives two rows of columns, as for the column generator
# (layout/hamsff_layout.tcl), but the columns sit half an hd li1 pitch apart:
#   {c NNET PNET}  diffusion contacts; "=" diffusion shared with no contact (a series
#                  stack), "-" no diffusion on that side
#   {g NGATE PGATE ?ROLE? ?PROLE?}  a gate; "-" no device on that side; the two gates of
#                  one column are one poly, so they must be the same net
#   {s}            one more step of space (a free column for routing)
# Gate columns at the same step in both rows with the same net are one poly across VPWR.
# Neighbouring columns share their diffusion: c g c g c is two devices with one contact
# between them.  Two contact columns in a row start a new diffusion island break_steps
# columns further on.  Gate contacts sit on one row between the bands (a pair of gates
# 0.46 apart has its two pads pushed apart to the poly spacing).  Diffusion contacts get
# short li1 pieces over their band, gates a short li1 piece over their contact; a maze
# router joins every net's pieces on a grid of li1 (half pitch in x, 0.185 in y, across
# both rows and under the VPWR rail) and met1 tracks (every second li1 row), keeping
# each layer's spacing to other nets, and gives every signal pin a met1 piece.

namespace eval hamsff::d {
    variable li; variable m1; variable mc; variable lix
    variable P
}

# Build a dense cell: called by hamsff::cell for options with "style dense".
proc hamsff::dense_cell {name pins rowA rowB options} {
    variable facts; variable cell_devices; variable drawn_gates; variable dense
    variable site_width; variable cell_height; variable rail_width; variable rails
    variable pwell_y; variable nwell_y; variable well_overhang; variable nsdm_y; variable site_name
    upvar #0 hamsff::d::P P
    array unset P
    array set P [array get dense]
    foreach k {half_pitch break_steps} { if {[dict exists $options $k]} { set P($k) [dict get $options $k] } }
    set cell_devices [expr {[dict exists $options devices] ? [dict get $options devices] : {}}]
    set drawn_gates {}

    # columns -> grid steps; the widest row sets the cell width
    set placed [dict create A [d::positions $rowA] B [d::positions $rowB]]
    set span 0
    dict for {row ps} $placed { set span [expr {max($span, [lindex $ps end 0])}] }
    set need [expr {$span * $P(half_pitch) + 2 * $P(edge_contact)}]
    set sites [expr {int(ceil($need / $site_width - 1e-9))}]
    set width [format %.3f [expr {$sites * $site_width}]]
    # first contact on the half-pitch grid when it fits, so that gates fall on the li1 grid
    set x0 [expr {ceil($P(edge_contact) / $P(half_pitch) - 1e-9) * $P(half_pitch)}]
    if {$x0 + $span * $P(half_pitch) + $P(edge_contact) > $width + 1e-9} {
        set x0 [expr {($width - $span * $P(half_pitch)) / 2.0}]
    }
    set P(x0) [on_grid $x0]; set P(width) $width
    set P(imin) [expr {int(ceil(($P(edge_li) - $P(x0)) / $P(half_pitch) - 1e-9))}]
    set P(imax) [expr {int(floor(($width - $P(edge_li) - $P(x0)) / $P(half_pitch) + 1e-9))}]
    set P(track_j) {}
    foreach y $P(tracks) { set j [d::row_j A $y]; lappend P(track_j) $j [expr {-$j}] }

    load $name -silent -force
    select top cell; delete

    d::reset
    set terms [dict create]
    set gates {}
    foreach row {A B} {
        set ps [dict get $placed $row]
        foreach side {n p} {
            foreach t [d::paint_side $row $side $ps] {
                lassign $t net nodes
                dict lappend terms $net $nodes
            }
        }
        foreach t [d::paint_gates $row $ps] {
            lassign $t net nodes x
            dict lappend terms $net $nodes
            lappend gates [list $row $x $net]
        }
    }
    set terms [d::join_gates_across $terms $placed]
    set pin_names [dict keys $pins]
    d::route_all $terms $pin_names [expr {[dict exists $options route_seed] ? [dict get $options route_seed] : 1}]
    d::paint_routes
    paint_rails_wells $width

    # ports in the kit's order: inputs, VGND VNB VPB VPWR, outputs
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
    foreach pname $inputs { d::signal_pin $pname input $idx; incr idx }
    set idx [expr {$base + 5}]
    foreach {pname dir} $outputs { d::signal_pin $pname $dir $idx; incr idx }

    units internal
    set W [expr {round($width / 0.005)}]
    set H [expr {round($cell_height / 0.005)}]
    property FIXED_BBOX "0 0 $W $H"
    property LEFclass CORE
    property LEFsite $site_name
    property LEFsymmetry "X Y"
    set n0 [expr {round([lindex $nsdm_y 0]/0.005)}]; set n1 [expr {round([lindex $nsdm_y 1]/0.005)}]
    set p0 [expr {round($P(psdm_bottom)/0.005)}]; set p1 [expr {$H - $p0}]
    property MASKHINTS_NSDM 0 $n0 $W $n1 0 [expr {$H - $n1}] $W [expr {$H - $n0}]
    property MASKHINTS_PSDM 0 $p0 $W $p1
    dict for {layer rects} [implant_hints $width] {
        property MASKHINTS_$layer {*}[lmap v [concat {*}$rects] {expr {round($v / 0.005)}}]
    }
    units microns

    set fault {}
    if {[dict exists $options fault_net]} { set fault [d::fault_cut [dict get $options fault_net] [dict get $terms [dict get $options fault_net]]] }
    set facts [dict merge [dict create width $width gates $gates tracks [d::track_facts] pins $pin_boxes \
        poly_end_y [expr {$P(ndiff_bottom) - $hamsff::rule(poly_ext_diff)}] gate_contact_y $P(gate_contact_y) \
        fault_cut $fault] $options]
    return $facts
}

# ---------------------------------------------------------------------------
# Grid.  Columns: x = x0 + i * half_pitch.  li1 rows: y = 2.72 + j * li_pitch_y (row A j < 0,
# row B its mirror j > 0, j = 0 under VPWR); |j| = li_rows is the outer li1 rail (VGND).
proc hamsff::d::x {i} { variable P; return [expr {$P(x0) + $i * $P(half_pitch)}] }
proc hamsff::d::y {j} { variable P; return [expr {$::hamsff::row_height + $j * $P(li_pitch_y)}] }
# li1 row index of a row-coordinate y in ROW
proc hamsff::d::row_j {row y} {
    variable P
    set j [expr {round(($y - $::hamsff::row_height) / $P(li_pitch_y))}]
    if {abs([y $j] - $y) > 1e-6} { error "y=$y is not on the li1 grid" }
    return [expr {$row eq "A" ? $j : -$j}]
}
# the x of the li1 piece at node i,j (a gate pad may sit off its column)
proc hamsff::d::nx {i j} {
    variable lix
    if {[info exists lix($i,$j)]} { return $lix($i,$j) }
    return [x $i]
}

# A row's columns -> {step column} pairs; a new island starts break_steps further on.
proc hamsff::d::positions {row} {
    variable P
    set out {}; set k 0; set prev ""
    foreach col $row {
        set kind [lindex $col 0]
        if {$kind eq "s"} { incr k; continue }
        if {$kind ni {c g}} { error "column '$col': a dense column is c, g or s (one more step of space)" }
        if {$prev eq ""} {
            if {$kind ne "c"} { error "a dense row starts with a contact column" }
        } elseif {$prev eq "c" && $kind eq "c"} {
            incr k $P(break_steps)
        } elseif {$prev eq "g" && $kind eq "g"} {
            error "two gate columns side by side: put a contact column ({c = =} for a stack) between them"
        } else {
            incr k
        }
        lappend out [list $k $col]
        set prev $kind
    }
    if {$prev ne "c"} { error "a dense row ends with a contact column" }
    return $out
}

proc hamsff::d::reset {} {
    variable li; variable m1; variable mc; variable lix; variable P
    array unset li; array unset m1; array unset mc; array unset lix; variable fixed; array unset fixed; array set fixed {}
    array set li {}; array set m1 {}; array set mc {}; array set lix {}
    # the outer li1 rails
    for {set i $P(imin)} {$i <= $P(imax)} {incr i} {
        set li($i,-$P(li_rows)) VGND; set li($i,$P(li_rows)) VGND
    }
}

# ---------------------------------------------------------------------------
# Devices of one row side: diffusion, contacts, gates.  Returns terminals {net nodes}.
proc hamsff::d::paint_side {row side ps} {
    variable P; variable li; variable mc
    upvar #0 hamsff::rule rule
    set idx [expr {$side eq "n" ? 1 : 2}]
    set dtype [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set ctype [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set ext [expr {$rule(contact) / 2.0 + $P(diff_enc_x)}]
    set n [llength $ps]
    # device y range per gate position
    set dev {}
    for {set q 0} {$q < $n} {incr q} {
        lassign [lindex $ps $q] k col
        if {[lindex $col 0] ne "g"} continue
        set v [lindex $col $idx]
        if {$v eq "-"} continue
        if {$v eq "="} { error "row $row: '=' is for contact columns" }
        foreach nb [list [expr {$q-1}] [expr {$q+1}]] {
            if {[lindex $ps $nb 1 $idx] in {- ""}} { error "row $row $side gate $v at step $k: no diffusion beside it" }
        }
        lassign [hamsff::device [hamsff::col_role $col $side] $side] fl w l
        check_length $l $row $v
        check_width $side $w $row $v
        set yr [device_y $side $w]
        dict set dev $q [list $fl $w $l $yr]
        lassign [lindex $ps [expr {$q-1}]] kl; lassign [lindex $ps [expr {$q+1}]] kr
        set lend [expr {$q < 2 || ![dict exists $dev [expr {$q-2}]]}]
        set rend [expr {$q + 2 >= $n || [lindex $ps [expr {$q+2}] 1 0] ne "g" || [lindex $ps [expr {$q+2}] 1 $idx] eq "-"}]
        set x1 [expr {[x $kl] - ($lend ? $ext : 0)}]
        set x2 [expr {[x $kr] + ($rend ? $ext : 0)}]
        hamsff::rrect $dtype $row $x1 [lindex $yr 0] $x2 [lindex $yr 1]
        # gate: the device type over the channel, poly from its end cap to the pad row
        set xg [x $k]; set hl [expr {$l / 2.0}]
        hamsff::rrect [dict get $::hamsff::flavours $fl type] $row [expr {$xg-$hl}] [lindex $yr 0] [expr {$xg+$hl}] [lindex $yr 1]
        if {$side eq "n"} {
            hamsff::rrect poly $row [expr {$xg-$hl}] [expr {[lindex $yr 0] - $rule(poly_ext_diff)}] [expr {$xg+$hl}] $P(gate_contact_y)
        } else {
            hamsff::rrect poly $row [expr {$xg-$hl}] $P(gate_contact_y) [expr {$xg+$hl}] [expr {[lindex $yr 1] + $rule(poly_ext_diff)}]
        }
        lappend ::hamsff::drawn_gates [dict create row $row side $side x $xg l $l y1 [lindex $yr 0] y2 [lindex $yr 1] flavour $fl net $v]
    }
    # contacts: cuts on every second li1 row that fits the diffusion of both neighbours
    set terms {}
    for {set q 0} {$q < $n} {incr q} {
        lassign [lindex $ps $q] k col
        if {[lindex $col 0] ne "c"} continue
        set net [lindex $col $idx]
        if {$net in {- =}} continue
        set lo -1e9; set hi 1e9
        foreach nb [list [expr {$q-1}] [expr {$q+1}]] {
            if {![dict exists $dev $nb]} continue
            lassign [lindex [dict get $dev $nb] 3] a b
            set lo [expr {max($lo, $a)}]; set hi [expr {min($hi, $b)}]
        }
        if {$lo < -1e8} { error "row $row $side contact $net at step $k has no device beside it" }
        # the cut sits half way between two li1 rows, so that li1 over both encloses it
        # by 0.09 above and below (li.5); the pair nearest the band's contact row
        set want $P(${side}_contact_y)
        set best ""
        for {set j [expr {-$P(li_rows) + 1}]} {$j < -1} {incr j} {
            set yc [expr {([y $j] + [y [expr {$j+1}]]) / 2.0}]
            if {$yc - $rule(contact)/2.0 < $lo + $P(diff_enc_y) - 1e-6 || $yc + $rule(contact)/2.0 > $hi - $P(diff_enc_y) + 1e-6} continue
            if {$best eq "" || abs($yc - $want) < abs([lindex $best 1] - $want) - 1e-6} { set best [list $j $yc] }
        }
        if {$best eq ""} { error "row $row $side contact $net at step $k: no contact fits the diffusion" }
        lassign $best jl yc
        set jh [expr {$jl + 1}]
        set xc [x $k]
        hamsff::rrect $ctype $row [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        if {$net eq "VGND"} {
            if {$side ne "n"} { error "row $row: VGND on the p side" }
            set jl [expr {-$P(li_rows)}]
        }
        if {$net eq "VPWR"} {
            if {$side ne "p"} { error "row $row: VPWR on the n side" }
            set jh 0
        }
        set nodes {}
        for {set j $jl} {$j <= $jh} {incr j} { lappend nodes [list $k [expr {$row eq "A" ? $j : -$j}]] }
        claim_nodes $net $nodes $row $side $k
        if {$net eq "VPWR"} { set mc($k,0) VPWR }
        if {![hamsff::is_supply $net]} { lappend terms [list $net $nodes] }
    }
    return $terms
}

proc hamsff::d::claim_nodes {net nodes args} {
    variable li
    foreach nd $nodes {
        lassign $nd i j
        if {[info exists li($i,$j)] && $li($i,$j) ne $net} { error "$args: li1 of $net on $li($i,$j) at column $i row $j" }
        if {![li_free $i $j $net]} { error "$args: li1 of $net too near another net at column $i row $j" }
        set li($i,$j) $net
    }
}

# contact to gate: licon.11 (poly to diffusion contact) at this half pitch
proc hamsff::d::check_length {l row net} {
    variable P
    upvar #0 hamsff::rule rule
    set lmax [expr {2 * ($P(half_pitch) - $rule(contact)/2.0 - $rule(licon_poly_space))}]
    if {$l > $lmax + 1e-9} { error "row $row gate $net: L=$l above [format %.3f $lmax] at half pitch $P(half_pitch) (give the cell a larger half_pitch)" }
}

# a band's widest device: clear of the gate-contact row (licon.14), inside the implant and well
proc hamsff::d::check_width {side w row net} {
    variable P
    upvar #0 hamsff::rule rule
    set half [expr {$rule(contact) / 2.0}]
    if {$side eq "n"} {
        set wmax [expr {min($P(gate_contact_y) - $half - $rule(pc_diff_space), [lindex $::hamsff::nsdm_y 1] - $rule(sdm_enc_diff)) - $P(ndiff_bottom)}]
    } else {
        set wmax [expr {$P(pdiff_top) - max($P(gate_contact_y) + $half + $rule(pc_diff_space), $P(psdm_bottom) + $rule(sdm_enc_diff), [lindex $::hamsff::nwell_y 0] + $rule(nwell_enc_pdiff))}]
    }
    if {$w > $wmax + 1e-9} { error "row $row gate $net: $side W=$w above [format %.3f $wmax] (band)" }
}

proc hamsff::d::device_y {side w} {
    variable P
    if {$side eq "n"} { return [list $P(ndiff_bottom) [hamsff::on_grid [expr {$P(ndiff_bottom) + $w}]]] }
    return [list [hamsff::on_grid [expr {$P(pdiff_top) - $w}]] $P(pdiff_top)]
}

# Gate pads of one row: poly pad and polycont on the pad row; pads closer than the poly
# spacing are pushed apart.  Returns terminals {net nodes padx}.
proc hamsff::d::paint_gates {row ps} {
    variable P; variable lix
    upvar #0 hamsff::rule rule
    set half [expr {$rule(contact) / 2.0}]
    set px [expr {$half + $rule(poly_enc_pc_x)}]
    set py [expr {$half + $rule(poly_enc_pc_y)}]
    set pads {}
    foreach p $ps {
        lassign $p k col
        if {[lindex $col 0] ne "g"} continue
        lassign $col - ng pg
        set nets [lsort -unique [lmap v [list $ng $pg] {expr {$v ne "-" ? $v : [continue]}}]]
        if {[llength $nets] != 1} { error "row $row step $k: gate column '$col' needs one gate net" }
        lappend pads [list $k [lindex $nets 0] [x $k] 0 0]
    }
    # pads closer than pad + spacing move apart, each by half the shortfall
    set pitch [expr {2 * $px + $rule(poly_space)}]
    for {set a 0} {$a < [llength $pads] - 1} {incr a} {
        set d [expr {[lindex $pads $a+1 2] - [lindex $pads $a 2]}]
        if {$d >= $pitch - 1e-6} continue
        set s [expr {ceil(($pitch - $d) / 2.0 / 0.005 - 1e-6) * 0.005}]
        if {[lindex $pads $a 4]} { error "row $row: gate pad at step [lindex $pads $a 0] has close pads on both sides" }
        lset pads $a 3 1; lset pads [expr {$a+1}] 4 1
        lset pads $a 2 [expr {[lindex $pads $a 2] - $s}]
        lset pads [expr {$a+1}] 2 [expr {[lindex $pads $a+1 2] + $s}]
    }
    set terms {}
    set y $P(gate_contact_y)
    # the pad's li1: the two li1 rows around the polycont (li.5: 0.09 above and below)
    set jc [expr {int(ceil(($y - $::hamsff::row_height) / $P(li_pitch_y)))}]
    foreach pd $pads {
        lassign $pd k net xp
        set xp [hamsff::on_grid $xp]
        hamsff::rrect poly $row [expr {$xp - $px}] [expr {$y - $py}] [expr {$xp + $px}] [expr {$y + $py}]
        hamsff::rrect polycont $row [expr {$xp - $half}] [expr {$y - $half}] [expr {$xp + $half}] [expr {$y + $half}]
        # the pad's li1: its contact row and the row toward the n band
        set nodes {}
        foreach j [list $jc [expr {$jc - 1}]] {
            set jj [expr {$row eq "A" ? $j : -$j}]
            set lix($k,$jj) $xp
            lappend nodes [list $k $jj]
        }
        claim_nodes $net $nodes $row gate $k
        lappend terms [list $net $nodes $xp]
    }
    return $terms
}

# Gate columns at one step in both rows with one net and p devices: one poly across the
# VPWR line (poly.2 would otherwise need the two end caps 0.21 apart anyway), and the two
# pads one terminal.
proc hamsff::d::join_gates_across {terms placed} {
    variable P
    upvar #0 hamsff::rule rule
    set gb [dict create]
    foreach p [dict get $placed B] { lassign $p k col; if {[lindex $col 0] eq "g" && [lindex $col 2] ni {- ""}} { dict set gb $k $col } }
    foreach p [dict get $placed A] {
        lassign $p k col
        if {[lindex $col 0] ne "g" || [lindex $col 2] in {- ""} || ![dict exists $gb $k]} continue
        set cb [dict get $gb $k]
        if {[lindex $col 2] ne [lindex $cb 2]} continue
        set net [lindex $col 2]
        set la [lindex [hamsff::device [hamsff::col_role $col p] p] 2]
        set lb [lindex [hamsff::device [hamsff::col_role $cb p] p] 2]
        set hl [expr {min($la, $lb) / 2.0}]
        set ytop [expr {$P(pdiff_top) + $rule(poly_ext_diff)}]
        hamsff::rect poly [expr {[x $k] - $hl}] [expr {$ytop - 0.01}] [expr {[x $k] + $hl}] [expr {$::hamsff::cell_height - $ytop + 0.01}]
        # the two pad terminals of the net at this step become one
        set mine {}; set rest {}
        foreach t [dict get $terms $net] {
            if {[lindex $t 0 0] == $k && [llength $t] == 2 && abs([lindex $t 0 1]) == abs(int(ceil(($P(gate_contact_y) - $::hamsff::row_height) / $P(li_pitch_y))))} { lappend mine $t } else { lappend rest $t }
        }
        if {[llength $mine] == 2} { dict set terms $net [concat [list [concat {*}$mine]] $rest] }
    }
    return $terms
}

# ---------------------------------------------------------------------------
# Spacing tests on the grid (actual coordinates, so pads pushed off their column count).
proc hamsff::d::gap {dx dy size} {
    return [expr {hypot(max(0.0, abs($dx) - $size), max(0.0, abs($dy) - $size))}]
}
# Conflicts of a piece of NET at node i,j: "" (free), the nets whose routed pieces are
# too near (they may be ripped up), or X (a cell edge, a rail, a contact or pad of
# another net: never moved).
proc hamsff::d::li_conf {i j net} {
    variable li; variable P; variable fixed
    if {$i < $P(imin) || $i > $P(imax) || abs($j) > $P(li_rows)} { return X }
    set out {}
    if {[info exists li($i,$j)] && $li($i,$j) ne $net} {
        if {[info exists fixed($i,$j)]} { return X }
        lappend out $li($i,$j)
    }
    set x [nx $i $j]; set yy [y $j]
    for {set di -2} {$di <= 2} {incr di} {
        set ii [expr {$i+$di}]
        for {set dj -1} {$dj <= 1} {incr dj} {
            set jj [expr {$j+$dj}]
            if {![info exists li($ii,$jj)] || $li($ii,$jj) eq $net} continue
            if {[gap [expr {[nx $ii $jj] - $x}] [expr {[y $jj] - $yy}] $P(li_width)] < $hamsff::rule(li_space) - 1e-6} {
                if {[info exists fixed($ii,$jj)]} { return X }
                lappend out $li($ii,$jj)
            }
        }
    }
    return [lsort -unique $out]
}
proc hamsff::d::li_free {i j net} { return [expr {[li_conf $i $j $net] eq ""}] }
proc hamsff::d::m1_conf {i j net} {
    variable m1; variable P
    set x [nx $i $j]
    if {$x < $P(edge_m1) - 1e-6 || $x > $P(width) - $P(edge_m1) + 1e-6} { return X }
    set out {}
    for {set di -2} {$di <= 2} {incr di} {
        set k "[expr {$i+$di}],$j"
        if {![info exists m1($k)] || $m1($k) eq $net} continue
        if {$di == 0 || abs([nx [expr {$i+$di}] $j] - $x) - 2 * $P(m1_half_x) < $hamsff::rule(m1_space) - 1e-6} { lappend out $m1($k) }
    }
    return [lsort -unique $out]
}
proc hamsff::d::m1_free {i j net} { return [expr {[m1_conf $i $j $net] eq ""}] }
proc hamsff::d::mcon_conf {i j net} {
    variable mc; variable P; variable fixed
    if {[info exists mc($i,$j)]} { return [expr {$mc($i,$j) eq $net ? "" : ([info exists fixed(mc,$i,$j)] ? "X" : $mc($i,$j))}] }
    set x [nx $i $j]; set yy [y $j]
    set out {}
    for {set di -2} {$di <= 2} {incr di} {
        for {set dj -2} {$dj <= 2} {incr dj} {
            set ii [expr {$i+$di}]; set jj [expr {$j+$dj}]
            if {![info exists mc($ii,$jj)]} continue
            if {[gap [expr {[nx $ii $jj] - $x}] [expr {[y $jj] - $yy}] $hamsff::rule(contact)] < $P(mcon_space) - 1e-6} {
                if {[info exists fixed(mc,$ii,$jj)]} { return X }
                if {$mc($ii,$jj) eq $net} { return X }
                lappend out $mc($ii,$jj)
            }
        }
    }
    return [lsort -unique $out]
}
proc hamsff::d::mcon_ok {i j} { variable mc; return [expr {[info exists mc($i,$j)] || [mcon_conf $i $j ""] eq ""}] }

# ---------------------------------------------------------------------------
# Router (negotiated congestion, as PathFinder): every net's terminals are joined one by
# one by the cheapest path from the pieces already joined (li1 step 2, met1 step 1, met1
# track to track 2, mcon 3).  A path may pass too near another net's route at a price
# that grows each round, and nodes fought over keep a history cost; rounds repeat, every
# net ripped up and routed again, until no two nets are too near.  Contacts, pads and
# rails never move.  Deterministic: the same cell always routes the same way.
# Routed pieces during the search: rl(i,j), rm(i,j), rc(i,j) = lists of nets.
proc hamsff::d::route_all {terms pins seed} {
    variable li; variable m1; variable mc; variable fixed; variable hist; variable pres
    variable rl; variable rm; variable rc; variable P
    array unset fixed; array set fixed {}
    foreach key [array names li] { set fixed($key) $li($key) }
    foreach key [array names mc] { set fixed(mc,$key) $mc($key) }
    array unset hist; array set hist {}
    set nets [lsort [dict keys $terms]]
    set order [lsort -command [list apply {{terms a b} {
        expr {[llength [dict get $terms $b]] - [llength [dict get $terms $a]]}
    }} $terms] $nets]
    array unset rl; array unset rm; array unset rc
    array set rl {}; array set rm {}; array set rc {}
    prepare
    set pres 2.0
    for {set round 1} {$round <= $P(route_rounds)} {incr round} {
        foreach net $order {
            rip $net
            route_net $net [dict get $terms $net] [expr {$net in $pins}]
        }
        set bad [overused]
        if {[info exists ::env(HAMSFF_ROUTE_DEBUG)]} {
            puts stderr "round $round: [llength $bad] nodes too near: [lmap k [lrange $bad 0 9] {set l [split $k ,]; list $k [expr {[lindex $l 0] eq "L" ? [list $rl([lindex $l 1],[lindex $l 2]) [pl_conf [lindex $l 1] [lindex $l 2] [lindex $rl([lindex $l 1],[lindex $l 2]) 0]]] : ([info exists rm([lindex $l 1],[lindex $l 2])] ? $rm([lindex $l 1],[lindex $l 2]) : "mc")}]}]"
            if {$round >= $::env(HAMSFF_ROUTE_DEBUG)} break
        }
        if {![llength $bad]} break
        foreach k $bad { if {[info exists hist($k)]} { incr hist($k) } else { set hist($k) 1 } }
        set pres [expr {min(40.0, $pres * 1.4)}]
    }
    if {[llength $bad]} { error "dense router: nets still too near after $P(route_rounds) rounds at [lrange $bad 0 7]" }
    # the routes as single owners
    foreach key [array names rl] { foreach n $rl($key) { set li($key) $n } }
    foreach key [array names rm] { foreach n $rm($key) { set m1($key) $n } }
    foreach key [array names rc] { foreach n $rc($key) { set mc($key) $n } }
    finish $pins
}

proc hamsff::d::rip {net} {
    variable rl; variable rm; variable rc
    foreach a {rl rm rc} {
        upvar 0 $a arr
        foreach key [array names arr] {
            set i [lsearch -exact $arr($key) $net]
            if {$i < 0} continue
            set arr($key) [lreplace $arr($key) $i $i]
            if {![llength $arr($key)]} { unset arr($key) }
        }
    }
}

# Neighbourhoods, computed once per cell: for every node the nodes too near it on its
# layer (li1 and met1 spacing, mcon spacing, with the pads' actual x), and the fixed
# pieces (contacts, pads, rails) of any net too near it.
proc hamsff::d::prepare {} {
    variable P; variable fixed; variable NL; variable FL; variable NM; variable NC; variable FC
    array unset NL; array unset FL; array unset NM; array unset NC; array unset FC
    set R $P(li_rows)
    for {set i $P(imin)} {$i <= $P(imax)} {incr i} {
        for {set j -$R} {$j <= $R} {incr j} {
            set x [nx $i $j]; set yy [y $j]
            set nl {}; set fl {}
            for {set di -2} {$di <= 2} {incr di} {
                set ii [expr {$i+$di}]
                for {set dj -1} {$dj <= 1} {incr dj} {
                    set jj [expr {$j+$dj}]
                    if {$ii < $P(imin) || $ii > $P(imax) || abs($jj) > $R} continue
                    if {[gap [expr {[nx $ii $jj] - $x}] [expr {[y $jj] - $yy}] $P(li_width)] >= $hamsff::rule(li_space) - 1e-6} continue
                    lappend nl $ii,$jj
                    if {[info exists fixed($ii,$jj)]} { lappend fl $fixed($ii,$jj) }
                }
            }
            set NL($i,$j) $nl; set FL($i,$j) [lsort -unique $fl]
            if {$j in $P(track_j) || $j == 0} {
                set nm {}
                if {$j != 0 && $x >= $P(edge_m1) - 1e-6 && $x <= $P(width) - $P(edge_m1) + 1e-6} {
                    for {set di -2} {$di <= 2} {incr di} {
                        set ii [expr {$i+$di}]
                        if {$ii < $P(imin) || $ii > $P(imax)} continue
                        if {$di == 0 || abs([nx $ii $j] - $x) - 2 * $P(m1_half_x) < $hamsff::rule(m1_space) - 1e-6} { lappend nm $ii,$j }
                    }
                    set NM($i,$j) $nm
                }
                set nc {}; set fc 0
                for {set di -2} {$di <= 2} {incr di} {
                    for {set dj -2} {$dj <= 2} {incr dj} {
                        set ii [expr {$i+$di}]; set jj [expr {$j+$dj}]
                        if {$ii < $P(imin) || $ii > $P(imax) || ($di == 0 && $dj == 0)} continue
                        if {[gap [expr {[nx $ii $jj] - $x}] [expr {[y $jj] - $yy}] $hamsff::rule(contact)] >= $P(mcon_space) - 1e-6} continue
                        lappend nc $ii,$jj
                        if {[info exists fixed(mc,$ii,$jj)]} { set fc 1 }
                    }
                }
                set NC($i,$j) $nc; set FC($i,$j) $fc
            }
        }
    }
}

# Nets other than NET whose routed pieces a li1 piece of NET at i,j would be too near;
# X where it would meet a cell edge, a rail, or a contact or pad of another net.
proc hamsff::d::pl_conf {i j net} {
    variable rl; variable NL; variable FL; variable fixed
    if {![info exists NL($i,$j)]} { return X }
    if {[info exists fixed($i,$j)]} { return [expr {$fixed($i,$j) eq $net ? "" : "X"}] }
    foreach f $FL($i,$j) { if {$f ne $net} { return X } }
    set out {}
    foreach k $NL($i,$j) {
        if {[info exists rl($k)]} { foreach n $rl($k) { if {$n ne $net} { lappend out $n } } }
    }
    if {[info exists rl($i,$j)]} { foreach n $rl($i,$j) { if {$n ne $net} { lappend out $n } } }
    return $out
}
proc hamsff::d::pm_conf {i j net} {
    variable rm; variable NM
    if {![info exists NM($i,$j)]} { return X }
    set out {}
    foreach k $NM($i,$j) {
        if {[info exists rm($k)]} { foreach n $rm($k) { if {$n ne $net} { lappend out $n } } }
    }
    return $out
}
# an mcon of NET at i,j: other mcons too near (of any net: mcon.2)
proc hamsff::d::pc_conf {i j net} {
    variable rc; variable NC; variable FC
    if {![info exists NC($i,$j)] || $FC($i,$j)} { return X }
    set out {}
    foreach k $NC($i,$j) { if {[info exists rc($k)]} { set out [concat $out $rc($k)] } }
    return $out
}

# Pairs of nets too near: the nodes where it happens (li1 and met1 keys).
proc hamsff::d::overused {} {
    variable rl; variable rm; variable rc
    set bad {}
    foreach key [array names rl] {
        lassign [split $key ,] i j
        foreach n $rl($key) { if {[llength [pl_conf $i $j $n]]} { lappend bad L,$key; break } }
    }
    foreach key [array names rm] {
        lassign [split $key ,] i j
        foreach n $rm($key) { if {[llength [pm_conf $i $j $n]]} { lappend bad M,$key; break } }
    }
    foreach key [array names rc] {
        lassign [split $key ,] i j
        foreach n $rc($key) { if {[llength [pc_conf $i $j $n]] || [llength $rc($key)] > 1} { lappend bad M,$key; break } }
    }
    return $bad
}

proc hamsff::d::route_net {net terms pin} {
    variable rl; variable rm; variable rc; variable NM
    set tree [dict create]
    foreach nd [lindex $terms 0] { dict set tree "L [join $nd { }]" 1 }
    set todo [lrange $terms 1 end]
    while {[llength $todo]} {
        set goal [dict create]
        for {set t 0} {$t < [llength $todo]} {incr t} {
            foreach nd [lindex $todo $t] { dict set goal "L [join $nd { }]" $t }
        }
        lassign [search $net $tree $goal] path t
        if {$path eq ""} { error "dense router: no path at all for $net" }
        set prev ""
        foreach s $path {
            lassign $s layer i j
            set arr [expr {$layer eq "L" ? "rl" : "rm"}]
            upvar 0 $arr A
            if {![info exists A($i,$j)] || $net ni $A($i,$j)} { lappend A($i,$j) $net }
            if {$prev ne "" && [lindex $prev 0] ne $layer} {
                if {![info exists rc($i,$j)] || $net ni $rc($i,$j)} { lappend rc($i,$j) $net }
            }
            dict set tree $s 1
            set prev $s
        }
        foreach nd [lindex $todo $t] { dict set tree "L [join $nd { }]" 1 }
        set todo [lreplace $todo $t $t]
    }
    # a signal pin needs met1 (two nodes: m1.6) that a router above can reach
    if {$pin && ![llength [lsearch -all -glob [dict keys $tree] M*]]} {
        set goal [dict create]
        foreach k [array names NM] { dict set goal "M [split $k ,]" 0 }
        lassign [search $net $tree $goal] path
        if {$path eq ""} { error "dense router: no met1 for pin $net" }
        set prev ""
        foreach s $path {
            lassign $s layer i j
            set arr [expr {$layer eq "L" ? "rl" : "rm"}]
            upvar 0 $arr A
            if {![info exists A($i,$j)] || $net ni $A($i,$j)} { lappend A($i,$j) $net }
            if {$prev ne "" && [lindex $prev 0] ne $layer} { if {![info exists rc($i,$j)] || $net ni $rc($i,$j)} { lappend rc($i,$j) $net } }
            set prev $s
        }
        # and its neighbour on the track with fewer conflicts
        set best ""; set bc 1e9
        foreach o {1 -1} {
            set ii [expr {$i + $o}]
            if {![info exists NM($ii,$j)]} continue
            set c [llength [pm_conf $ii $j $net]]
            if {$c < $bc} { set bc $c; set best $ii }
        }
        if {$best ne ""} { lappend rm($best,$j) $net }
    }
}

# Cheapest path from any node of TREE to a node of GOAL: {path goal-index}.  A*: the
# estimate is the grid distance to the nearest goal node (every step costs at least 1).
proc hamsff::d::search {net tree goal} {
    variable P; variable hist; variable pres; variable fixed
    set gl [lmap g [dict keys $goal] {lrange $g 1 2}]
    set dist [dict create]; set prev [dict create]
    set buckets [dict create]
    set top 0
    foreach s [dict keys $tree] {
        dict set dist $s 0
        set f [estimate [lindex $s 1] [lindex $s 2] $gl]
        dict lappend buckets $f $s
        if {$f > $top} { set top $f }
    }
    while {[dict size $buckets]} {
        set c [tcl::mathfunc::min {*}[dict keys $buckets]]
        set list [dict get $buckets $c]
        dict unset buckets $c
        foreach s $list {
            set g [dict get $dist $s]
            lassign $s layer i j
            if {$g + [estimate $i $j $gl] < $c} continue
            if {[dict exists $goal $s] && ![dict exists $tree $s]} {
                set path [list $s]
                while {[dict exists $prev [lindex $path 0]]} { set path [linsert $path 0 [dict get $prev [lindex $path 0]]] }
                return [list $path [dict get $goal $s]]
            }
            set next {}
            if {$layer eq "L"} {
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    lappend next [list L [expr {$i+$di}] [expr {$j+$dj}]] 2 ""
                }
                if {$j in $P(track_j)} { lappend next [list M $i $j] 3 via }
            } else {
                foreach di {1 -1} { lappend next [list M [expr {$i+$di}] $j] 1 "" }
                foreach dj {2 -2} {
                    set jj [expr {$j+$dj}]
                    if {$jj in $P(track_j) && $jj * $j > 0} { lappend next [list M $i $jj] 2 "" }
                }
                lappend next [list L $i $j] 3 via
            }
            foreach {n w kind} $next {
                lassign $n nl ni nj
                set conf [expr {$nl eq "L" ? [pl_conf $ni $nj $net] : [pm_conf $ni $nj $net]}]
                if {$kind eq "via"} { set conf [concat $conf [pc_conf $ni $nj $net]] }
                if {"X" in $conf} continue
                set hk [expr {$nl eq "L" ? "L,$ni,$nj" : "M,$ni,$nj"}]
                if {[info exists hist($hk)]} { incr w [expr {3 * $hist($hk)}] }
                if {[llength $conf]} { incr w [expr {int($pres * [llength [lsort -unique $conf]] * 4)}] }
                set nd [expr {$g + $w}]
                if {[dict exists $dist $n] && [dict get $dist $n] <= $nd} continue
                dict set dist $n $nd; dict set prev $n $s
                set f [expr {$nd + [estimate $ni $nj $gl]}]
                dict lappend buckets $f $n
                if {$f > $top} { set top $f }
            }
        }
    }
    return {}
}
proc hamsff::d::estimate {i j gl} {
    set best 1000000
    foreach g $gl {
        set d [expr {abs($i - [lindex $g 0]) + abs($j - [lindex $g 1])}]
        if {$d < $best} { set best $d }
    }
    return $best
}

# After routing: corners between diagonal li1 pieces of one net filled, met1 pieces long
# enough for m1.6, and a met1 piece on every signal pin.
proc hamsff::d::finish {pins} {
    variable li; variable m1; variable mc; variable P
    foreach key [array names li] {
        lassign [split $key ,] i j
        set net $li($key)
        foreach dj {1 -1} {
            set o "[expr {$i+1}],[expr {$j+$dj}]"
            if {![info exists li($o)] || $li($o) ne $net} continue
            set c1 "[expr {$i+1}],$j"; set c2 "$i,[expr {$j+$dj}]"
            if {([info exists li($c1)] && $li($c1) eq $net) || ([info exists li($c2)] && $li($c2) eq $net)} continue
            if {[li_free [expr {$i+1}] $j $net]} { set li($c1) $net } elseif {[li_free $i [expr {$j+$dj}] $net]} { set li($c2) $net } else {
                error "diagonal li1 of $net at $i,$j"
            }
        }
    }
    foreach net $pins {
        if {[llength [array names m1]] && [lsearch -exact [lmap k [array names m1] {set m1($k)}] $net] >= 0} continue
        set done 0
        foreach key [lsort -dictionary [array names li]] {
            if {$li($key) ne $net} continue
            lassign [split $key ,] i j
            if {$j ni $P(track_j) || ![mcon_ok $i $j] || ![m1_free $i $j $net]} continue
            foreach o {1 -1} {
                if {[m1_free [expr {$i+$o}] $j $net]} {
                    set m1($i,$j) $net; set m1([expr {$i+$o}],$j) $net; set mc($i,$j) $net
                    set done 1; break
                }
            }
            if {$done} break
        }
        if {!$done} { error "no met1 for pin $net" }
    }
    # met1 area: a piece of one node grows by one
    foreach key [array names m1] {
        lassign [split $key ,] i j
        set net $m1($key)
        set l [expr {[info exists m1([expr {$i-1}],$j)] && $m1([expr {$i-1}],$j) eq $net}]
        set r [expr {[info exists m1([expr {$i+1}],$j)] && $m1([expr {$i+1}],$j) eq $net}]
        set u [expr {([info exists m1($i,[expr {$j+2}])] && $m1($i,[expr {$j+2}]) eq $net) || ([info exists m1($i,[expr {$j-2}])] && $m1($i,[expr {$j-2}]) eq $net)}]
        if {$l || $r || $u} continue
        if {[m1_free [expr {$i+1}] $j $net]} { set m1([expr {$i+1}],$j) $net } elseif {[m1_free [expr {$i-1}] $j $net]} { set m1([expr {$i-1}],$j) $net } else {
            error "met1 of $net at $i,$j too short"
        }
    }
}

# ---------------------------------------------------------------------------
proc hamsff::d::paint_routes {} {
    variable li; variable m1; variable mc; variable P
    set h 0.085
    foreach key [array names li] {
        lassign [split $key ,] i j
        set net $li($key)
        # the rail rows are the outer li1 rail: only a piece joining it is drawn
        set rail [expr {abs($j) == $P(li_rows)}]
        set x [nx $i $j]; set yy [y $j]
        if {!$rail} { hamsff::rect locali [expr {$x-$h}] [expr {$yy-$h}] [expr {$x+$h}] [expr {$yy+$h}] }
        foreach {di dj} {1 0 0 1 0 -1} {
            set o "[expr {$i+$di}],[expr {$j+$dj}]"
            if {![info exists li($o)] || $li($o) ne $net} continue
            if {$rail && ($di || abs($j+$dj) == $P(li_rows))} continue
            if {!$rail && $dj == -1} continue
            set x2 [nx [expr {$i+$di}] [expr {$j+$dj}]]; set y2 [y [expr {$j+$dj}]]
            hamsff::rect locali [expr {min($x,$x2)-$h}] [expr {min($yy,$y2)-$h}] [expr {max($x,$x2)+$h}] [expr {max($yy,$y2)+$h}]
        }
        # four nodes of one net in a square: no hole between them
        set sq [list "[expr {$i+1}],$j" "$i,[expr {$j+1}]" "[expr {$i+1}],[expr {$j+1}]"]
        if {!$rail && [llength [lmap o $sq {expr {[info exists li($o)] && $li($o) eq $net ? 1 : [continue]}}]] == 3} {
            set x2 [nx [expr {$i+1}] [expr {$j+1}]]; set y2 [y [expr {$j+1}]]
            hamsff::rect locali [expr {min($x,$x2)-$h}] [expr {min($yy,$y2)-$h}] [expr {max($x,$x2)+$h}] [expr {max($yy,$y2)+$h}]
        }
    }
    foreach key [array names m1] {
        lassign [split $key ,] i j
        set net $m1($key)
        set x [nx $i $j]; set yy [y $j]
        set x2 $x
        set o "[expr {$i+1}],$j"
        if {[info exists m1($o)] && $m1($o) eq $net} { set x2 [nx [expr {$i+1}] $j] }
        hamsff::rect metal1 [expr {$x - $P(m1_half_x)}] [expr {$yy - $P(m1_half_y)}] [expr {$x2 + $P(m1_half_x)}] [expr {$yy + $P(m1_half_y)}]
        set o "$i,[expr {$j+2}]"
        if {[info exists m1($o)] && $m1($o) eq $net} {
            set x3 [nx $i [expr {$j+2}]]
            hamsff::rect metal1 [expr {min($x,$x3) - $P(m1_half_x)}] $yy [expr {max($x,$x3) + $P(m1_half_x)}] [y [expr {$j+2}]]
        }
    }
    foreach key [array names mc] {
        lassign [split $key ,] i j
        set x [nx $i $j]; set yy [y $j]
        hamsff::rect mcon [expr {$x-$h}] [expr {$yy-$h}] [expr {$x+$h}] [expr {$yy+$h}]
    }
}

# met1 runs: {net j i1 i2} (consecutive nodes of one net on one track)
proc hamsff::d::m1_runs {} {
    variable m1
    set runs {}
    foreach key [lsort -dictionary [array names m1]] {
        lassign [split $key ,] i j
        set net $m1($key)
        set l "[expr {$i-1}],$j"
        if {[info exists m1($l)] && $m1($l) eq $net} continue
        set e $i
        while {[info exists m1([expr {$e+1}],$j)] && $m1([expr {$e+1}],$j) eq $net} { incr e }
        lappend runs [list $net $j $i $e]
    }
    return $runs
}

# A signal pin: the net's longest met1 run.
proc hamsff::d::signal_pin {name dir idx} {
    variable P
    set best ""; set bl -1
    foreach r [m1_runs] {
        lassign $r net j i1 i2
        if {$net eq $name && $i2 - $i1 > $bl} { set best $r; set bl [expr {$i2 - $i1}] }
    }
    if {$best eq ""} { error "pin $name has no met1" }
    lassign $best - j i1 i2
    set x1 [expr {[nx $i1 $j] - $P(m1_half_x)}]; set x2 [expr {[nx $i2 $j] + $P(m1_half_x)}]
    set y1 [expr {[y $j] - $P(m1_half_y)}]; set y2 [expr {[y $j] + $P(m1_half_y)}]
    hamsff::pin $name metal1 $x1 $y1 $x2 $y2 $idx $dir signal
    dict set ::hamsff::pin_boxes $name [list $x1 $y1 $x2 $y2]
}

# facts: met1 runs as {net row y xs-of-their-mcons}
proc hamsff::d::track_facts {} {
    variable mc
    set out {}
    foreach r [m1_runs] {
        lassign $r net j i1 i2
        set xs {}
        for {set i $i1} {$i <= $i2} {incr i} { if {[info exists mc($i,$j)]} { lappend xs [nx $i $j] } }
        lappend out [list $net [expr {$j < 0 ? "A" : "B"}] [y $j] $xs]
    }
    return $out
}

# A cut that splits NET (a met1 or li1 link whose removal leaves its terminals apart):
# {layer x1 y1 x2 y2}, for the planted "cut" fault.
proc hamsff::d::fault_cut {net terms} {
    variable li; variable m1; variable mc; variable P
    set links {}
    foreach key [array names m1] {
        lassign [split $key ,] i j
        if {$m1($key) eq $net && [info exists m1([expr {$i+1}],$j)] && $m1([expr {$i+1}],$j) eq $net} { lappend links [list M $i $j 1 0] }
        if {$m1($key) eq $net && [info exists m1($i,[expr {$j+2}])] && $m1($i,[expr {$j+2}]) eq $net} { lappend links [list M $i $j 0 2] }
    }
    foreach key [lsort -dictionary [array names li]] {
        lassign [split $key ,] i j
        if {$li($key) ne $net} continue
        foreach {di dj} {1 0 0 1} {
            set o "[expr {$i+$di}],[expr {$j+$dj}]"
            if {[info exists li($o)] && $li($o) eq $net} { lappend links [list L $i $j $di $dj] }
        }
    }
    foreach lk $links {
        if {[connected $net $terms $lk]} continue
        lassign $lk layer i j di dj
        set xa [nx $i $j]; set xb [nx [expr {$i+$di}] [expr {$j+$dj}]]
        set xm [expr {($xa + $xb) / 2.0}]; set ym [expr {([y $j] + [y [expr {$j+$dj}]]) / 2.0}]
        # met1 nodes overlap their neighbours: the cut takes the whole overlap
        if {$di && $layer eq "M"} {
            set hw [expr {$P(m1_half_x) - abs($xb - $xa) / 2.0 + 0.005}]
            return [list metal1 [expr {$xm-$hw}] [expr {$ym-0.2}] [expr {$xm+$hw}] [expr {$ym+0.2}]]
        }
        if {$di} { return [list locali [expr {$xm-0.02}] [expr {$ym-0.2}] [expr {$xm+0.02}] [expr {$ym+0.2}]] }
        if {$layer eq "M"} { return [list metal1 [expr {$xm-0.2}] [expr {$ym-0.02}] [expr {$xm+0.2}] [expr {$ym+0.02}]] }
        return [list locali [expr {$xm-0.12}] [expr {$ym-0.0075}] [expr {$xm+0.12}] [expr {$ym+0.0075}]]
    }
    error "fault net $net has no link whose cut splits it"
}

# Are NET's terminals joined without link SKIP?
proc hamsff::d::connected {net terms skip} {
    variable li; variable m1; variable mc
    lassign $skip sl si sj sdi sdj
    set start "L [join [lindex $terms 0 0] { }]"
    set seen [dict create $start 1]
    set stack [list $start]
    while {[llength $stack]} {
        set s [lindex $stack end]; set stack [lrange $stack 0 end-1]
        lassign $s layer i j
        set nb {}
        if {$layer eq "L"} {
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set ii [expr {$i+$di}]; set jj [expr {$j+$dj}]
                if {$sl eq "L" && (($i == $si && $j == $sj && $di == $sdi && $dj == $sdj) || ($ii == $si && $jj == $sj && -$di == $sdi && -$dj == $sdj))} continue
                if {[info exists li($ii,$jj)] && $li($ii,$jj) eq $net} { lappend nb [list L $ii $jj] }
            }
            if {[info exists mc($i,$j)] && [info exists m1($i,$j)] && $m1($i,$j) eq $net} { lappend nb [list M $i $j] }
        } else {
            foreach di {1 -1} {
                set ii [expr {$i+$di}]
                if {$sl eq "M" && (($i == $si && $j == $sj && $di == 1) || ($ii == $si && $j == $sj && $di == -1))} continue
                if {[info exists m1($ii,$j)] && $m1($ii,$j) eq $net} { lappend nb [list M $ii $j] }
            }
            foreach dj {2 -2} {
                set jj [expr {$j+$dj}]
                if {$sl eq "M" && $sdj == 2 && $i == $si && (($j == $sj && $dj == 2) || ($jj == $sj && $dj == -2))} continue
                if {[info exists m1($i,$jj)] && $m1($i,$jj) eq $net} { lappend nb [list M $i $jj] }
            }
            if {[info exists mc($i,$j)]} { lappend nb [list L $i $j] }
        }
        foreach n $nb { if {![dict exists $seen $n]} { dict set seen $n 1; lappend stack $n } }
    }
    foreach t $terms { if {![dict exists $seen "L [join [lindex $t 0] { }]"]} { return 0 } }
    return 1
}
