# Per-net capacitance of the netlists the benches and Liberty simulate (Magic: the cell's
# _rc.spice) against a second extractor, KLayout-PEX's 2.5D engine (pex/pex.mk).
#
#   crosscheck::match MAGIC KPEX        nets of the two netlists matched by connectivity
#   crosscheck::compare CELL RC LVS KPEX  per-net, total and coupling figures, and the verdict
#   tclsh pex/crosscheck.tcl CELL ...   a table per cell (cell or kit reference, built netlists)
#
# Nets are matched through the devices, not the names (Magic writes a_71_60#, KLayout-PEX $12):
# pins by name, internal nets by refining classes over the devices each net touches (model,
# W, L, gate or source/drain, the classes of the device's other terminals) until no class
# splits.  Nets a symmetry leaves in one class are compared as a group (their sum).
source [file join [file dirname [file normalize [info script]]] .. scripts parasitics.tcl]

namespace eval crosscheck {
    # Magic / KLayout-PEX, measured on the 6 hamsff cells and the 3 kit references
    # (klayout-pex 0.6.12; tclsh pex/crosscheck.tcl prints the table):
    #   nets of at least floor_fF  1.12 .. 1.59     cell total  1.30 .. 1.39
    #   coupling between signal nets  1.33 .. 1.52
    # Magic gives more on every net of wire.  Each band leaves 12-25 % beyond the measured
    # spread and still catches a factor of 2: a net doubled reads at least 2 x 1.12 = 2.23 >
    # net_hi, a net halved at most 1.59 / 2 = 0.80 < net_lo; likewise for the total
    # (2 x 1.30 > total_hi, 1.39 / 2 < total_lo) and the coupling (2.66 > 1.90, 0.76 < 1.10).
    variable net_lo 0.95
    variable net_hi 1.90
    variable total_lo 1.15
    variable total_hi 1.60
    variable coupling_lo 1.10
    variable coupling_hi 1.90
    # Nets below this in both netlists are summed into the cell total only.  They are the
    # diffusion stubs between series devices (0.006 .. 0.14 fF), with little or no wire: the
    # two engines' edge terms disagree there (0.88 .. 1.41), and a fraction of one gate's
    # capacitance moves no delay.  A stub above 0.1 fF doubled crosses the floor and fails.
    variable floor_fF 0.2
}

# ---- netlists ------------------------------------------------------------------------------
proc crosscheck::lines {file} {
    set out {}
    foreach line [split [parasitics::slurp $file] \n] {
        if {[string match +* $line] && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# The net of a node as both netlists can share it: sub-node suffixes off (Magic's R+C), the
# body net of either extractor written VNB.
proc crosscheck::net {node} {
    set n [parasitics::net_of $node]
    if {$n in {sky130_gnd VSUBS}} { return VNB }
    return $n
}

# A name the layout gave (a pin label), not one the extractor made up.
proc crosscheck::is_generated {node} {
    set n [parasitics::node $node]
    return [expr {[string match *# $n] || [string match {$*} $n]}]
}

# The devices of a netlist: {d g s model w l} per device; and the set of label nets.
proc crosscheck::devices {file} {
    set devs {}
    set named {}
    foreach line [lines $file] {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]]} continue
        set model [lsearch -inline -glob $w sky130_fd_pr__*]
        if {$model eq ""} { error "crosscheck: device without a sky130_fd_pr model in $file: $line" }
        # the kit's special_nfet_01v8 is an nfet_01v8 to KLayout-PEX
        set model [string map {special_ ""} $model]
        set wl {}
        foreach p {w l} {
            if {![regexp -nocase "\\m$p=(\\S+)" $line -> v]} { error "crosscheck: device without $p= in $file: $line" }
            lappend wl [format %.4g $v]
        }
        lassign [lrange $w 1 3] d g s
        foreach n [list $d $g $s] { if {![is_generated $n]} { dict set named [net $n] 1 } }
        lappend devs [list [net $d] [net $g] [net $s] $model {*}$wl]
    }
    if {![llength $devs]} { error "crosscheck: no device in $file" }
    return [list $devs [dict keys $named]]
}

# ---- matching by connectivity ---------------------------------------------------------------
# The class of every net of either netlist (a dict net -> class per side), refined jointly
# over both, so that a class means the same on either side.
proc crosscheck::refine {sides} {
    # start: rails and label nets present on both sides by name, every other net alike
    set labels_a [lindex $sides 0 1]; set labels_b [lindex $sides 1 1]
    set colour {}
    foreach side {0 1} {
        set c {}
        foreach dev [lindex $sides $side 0] {
            foreach n [lrange $dev 0 2] {
                dict set c $n [expr {[parasitics::is_rail $n] || ($n in $labels_a && $n in $labels_b) ? "pin:$n" : "internal"}]
            }
        }
        lappend colour $c
    }
    set nclasses 0
    while 1 {
        set next {}; set ids {}
        foreach side {0 1} {
            set c [lindex $colour $side]
            set sig {}
            foreach dev [lindex $sides $side 0] {
                lassign $dev d g s model w l
                set cd [dict get $c $d]; set cg [dict get $c $g]; set cs [dict get $c $s]
                dict lappend sig $g [list g $model $w $l [lsort [list $cd $cs]]]
                dict lappend sig $d [list sd $model $w $l $cg $cs]
                dict lappend sig $s [list sd $model $w $l $cg $cd]
            }
            set nc {}
            dict for {n old} $c {
                # rails and pins keep their name: it already tells them apart
                if {[string match pin:* $old]} { dict set nc $n $old; continue }
                set key [list $old [lsort [dict get $sig $n]]]
                if {![dict exists $ids $key]} { dict set ids $key "c[dict size $ids]" }
                dict set nc $n [dict get $ids $key]
            }
            lappend next $nc
        }
        set classes [llength [lsort -unique [concat [dict values [lindex $next 0]] [dict values [lindex $next 1]]]]]
        set colour $next
        if {$classes <= $nclasses} break
        set nclasses $classes
    }
    return $colour
}

# Matched signal nets of two netlists: {{magic-nets} {kpex-nets}} per class, one net each when
# connectivity tells them apart.  An error names a class whose net counts differ (the two
# extractors do not see the same circuit).
proc crosscheck::match {magic kpex} {
    # the planted checks compare many copies against one pair of netlists: matched once
    variable matched
    set key [list [parasitics::slurp $magic] [parasitics::slurp $kpex]]
    if {[info exists matched] && [dict exists $matched $key]} { return [dict get $matched $key] }
    set sides [list [devices $magic] [devices $kpex]]
    lassign [refine $sides] ca cb
    set groups {}
    dict for {n c} $ca { if {![parasitics::is_rail $n]} { dict lappend groups $c [list a $n] } }
    dict for {n c} $cb { if {![parasitics::is_rail $n]} { dict lappend groups $c [list b $n] } }
    set out {}
    dict for {c members} $groups {
        set a [lsort [lmap m $members {expr {[lindex $m 0] eq "a" ? [lindex $m 1] : [continue]}}]]
        set b [lsort [lmap m $members {expr {[lindex $m 0] eq "b" ? [lindex $m 1] : [continue]}}]]
        if {[llength $a] != [llength $b]} {
            error "crosscheck: nets do not correspond: {$a} of $magic against {$b} of $kpex"
        }
        lappend out [list $a $b]
    }
    set out [lsort -index {0 0} $out]
    dict set matched $key $out
    return $out
}

# ---- comparison ---------------------------------------------------------------------------
proc crosscheck::sum_of {totals nets} {
    set s 0.0
    foreach n $nets { if {[dict exists $totals $n]} { set s [expr {$s + [dict get $totals $n]}] } }
    return $s
}
# fF of every capacitor with a signal end, each once.
proc crosscheck::signal_total {file} {
    set s 0.0
    foreach c [parasitics::caps $file] {
        lassign $c a b v
        set na [net $a]; set nb [net $b]
        if {$na ne $nb && !([parasitics::is_rail $na] && [parasitics::is_rail $nb])} { set s [expr {$s + $v}] }
    }
    return $s
}
# A netlist's {per-net totals, signal total, signal coupling}; the planted checks read the
# same KLayout-PEX netlist many times: read once.
proc crosscheck::figures {file} {
    variable read
    set text [parasitics::slurp $file]
    if {[info exists read] && [dict exists $read $text]} { return [dict get $read $text] }
    set totals {}
    dict for {n v} [parasitics::net_totals $file] { parasitics::add totals [net $n] $v }
    set f [list $totals [signal_total $file] [parasitics::signal_coupling $file]]
    dict set read $text $f
    return $f
}
proc crosscheck::ratio {a b} { return [expr {$b > 0 ? $a / $b : ($a > 0 ? "inf" : 1.0)}] }

# CELL's figures: RC the netlist the benches use, LVS Magic's netlist for its connectivity
# (same nets), KPEX KLayout-PEX's.  A dict:
#   nets      {{magic-nets} {kpex-nets} magic-fF kpex-fF ratio checked} per class
#   total     {magic-fF kpex-fF ratio}    coupling {magic-fF kpex-fF ratio}
#   ok        0|1    faults  {text ...}   what broke a bound, where
proc crosscheck::compare {cell rc lvs kpex} {
    variable net_lo; variable net_hi; variable total_lo; variable total_hi
    variable coupling_lo; variable coupling_hi; variable floor_fF
    foreach f [list $rc $lvs $kpex] { if {![file exists $f]} { error "crosscheck $cell: missing $f" } }
    lassign [figures $rc] ta sa ca
    lassign [figures $kpex] tb sb cb
    set rows {}; set faults {}
    set matched_a {}; set matched_b {}
    foreach m [match $lvs $kpex] {
        lassign $m a b
        lappend matched_a {*}$a; lappend matched_b {*}$b
        set va [sum_of $ta $a]; set vb [sum_of $tb $b]
        set r [ratio $va $vb]
        set checked [expr {max($va, $vb) >= $floor_fF}]
        if {$checked && !($r >= $net_lo && $r <= $net_hi)} {
            lappend faults "net [join $a +] (KLayout-PEX [join $b +]): [format %.3f $va] fF against [format %.3f $vb] fF, ratio [fmt $r] outside \[$net_lo, $net_hi\]"
        }
        lappend rows [list $a $b $va $vb $r $checked]
    }
    # a net with capacitance but no device cannot be matched: it is named, not dropped
    foreach {t side seen f} [list $ta Magic $matched_a $rc $tb KLayout-PEX $matched_b $kpex] {
        foreach n [dict keys $t] {
            if {$n ni $seen} { lappend faults "net $n of $f ($side) has capacitance but no device to match it by" }
        }
    }
    set tr [ratio $sa $sb]
    if {!($tr >= $total_lo && $tr <= $total_hi)} {
        lappend faults "total signal capacitance [format %.2f $sa] fF against [format %.2f $sb] fF, ratio [fmt $tr] outside \[$total_lo, $total_hi\]"
    }
    set cr [ratio $ca $cb]
    if {!($cr >= $coupling_lo && $cr <= $coupling_hi)} {
        lappend faults "coupling between signal nets [format %.2f $ca] fF against [format %.2f $cb] fF, ratio [fmt $cr] outside \[$coupling_lo, $coupling_hi\]"
    }
    return [dict create nets $rows total [list $sa $sb $tr] coupling [list $ca $cb $cr] \
        ok [expr {![llength $faults]}] faults $faults]
}
proc crosscheck::fmt {r} {
    if {$r eq "inf" || $r eq "-"} { return $r }
    return [format %.2f $r]
}

# {min max} of the ratios of the nets at or above the floor.
proc crosscheck::spread {res} {
    set rs [lmap row [dict get $res nets] {expr {[lindex $row 5] ? [lindex $row 4] : [continue]}}]
    if {![llength $rs]} { return {- -} }
    set rs [lsort -real $rs]
    return [list [lindex $rs 0] [lindex $rs end]]
}

# The cells of a set that fail: RESULTS is a dict cell -> result of compare.
proc crosscheck::failing {results} {
    return [lmap {cell res} $results {expr {[dict get $res ok] ? [continue] : $cell}}]
}

# The netlists of a cell or kit reference as the build writes them: {rc lvs kpex}.
proc crosscheck::files {cell root} {
    set dir [expr {[string match hamsff__* $cell] ? "$root/build/cells/$cell" : "$root/build/kit/$cell"}]
    return [list $dir/${cell}_rc.spice $dir/${cell}_lvs.spice $root/build/pex/$cell/${cell}_kpex.spice]
}

proc crosscheck::table {cell res} {
    set out [list "$cell" [format "  %-24s %-12s %9s %9s %6s" net "kpex net" Magic/fF kpex/fF ratio]]
    foreach row [dict get $res nets] {
        lassign $row a b va vb r checked
        lappend out [format "  %-24s %-12s %9.3f %9.3f %6s%s" [join $a +] [join $b +] $va $vb [fmt $r] [expr {$checked ? "" : "  (below floor)"}]]
    }
    foreach k {total coupling} {
        lassign [dict get $res $k] va vb r
        lappend out [format "  %-37s %9.3f %9.3f %6s" "($k)" $va $vb [fmt $r]]
    }
    lassign [spread $res] lo hi
    lappend out "  nets >= $crosscheck::floor_fF fF: ratio [fmt $lo] .. [fmt $hi]; [expr {[dict get $res ok] ? "within bounds" : "OUT OF BOUNDS: [join [dict get $res faults] {; }]"}]"
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {![llength $argv]} { puts stderr "usage: tclsh pex/crosscheck.tcl CELL ..."; exit 2 }
    set bad 0
    foreach cell $argv {
        if {[catch {crosscheck::compare $cell {*}[crosscheck::files $cell $root]} res]} {
            puts "$cell: $res"; set bad 1; continue
        }
        puts [crosscheck::table $cell $res]
        if {![dict get $res ok]} { set bad 1 }
    }
    exit $bad
}
