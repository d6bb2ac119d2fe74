# Per-net capacitance against a second extractor (pex/crosscheck.tcl, KLayout-PEX).
# usage: tclsh tests/check_pex.tcl CELL...   (repo root; after `make pex`, which make test builds)
# One line per check: PASS|FAIL name detail.
#   pex_<cell>               every hamsff cell given and every kit reference: the nets of the
#                            netlist the benches use (_rc.spice) at or above the floor, the cell's
#                            total and its coupling between signal nets, against KLayout-PEX's,
#                            within the bounds of pex/crosscheck.tcl
#   pex_match_symmetric      two nets no device tells apart are compared as one group
# Planted, each caught by name (copies under build/tests/pex/):
#   pex_plant_past_high, pex_plant_past_low   one net of the first cell scaled to 5 % past
#                            net_hi / net_lo: fails, naming the net
#   pex_plant_inside_high, pex_plant_inside_low   the same net 5 % inside: passes
#   pex_plant_factor2_<cell> every net at or above the floor doubled, then halved, one at a
#                            time: each fails, naming the net
#   pex_plant_one_of_set     the whole set with one cell's net doubled: the verdict names that
#                            cell and no other
#   pex_plant_miswired       KLayout-PEX's netlist with one gate moved to another net: the nets
#                            do not correspond, and the check says so
#   pex_plant_raw_coupling   extresist's own R+C netlist of a kit reference (its coupling moved
#                            to the substrate): fails the coupling bound
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source pex/crosscheck.tcl
# `ls cells` also lists cells/cells.tcl: a file there is not a cell (an unknown name still fails)
set cells [lsort [lmap c $argv {expr {[file isfile cells/$c] ? [continue] : $c}}]]
set kit $::hamsff::kit_references
set failed 0
proc record {name ok detail} {
    if {!$ok} { incr ::failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
# A check whose BODY (run in the caller) returns {ok detail}: an error in it is a failure.
proc check {name body} {
    if {[catch {uplevel 1 $body} res]} { record $name 0 "could not run: $res"; return }
    record $name {*}$res
}
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
set W [file normalize build/tests/pex]
file delete -force $W
file mkdir $W
if {![llength $cells]} { record pex_cells 0 "no cell given (usage: tclsh tests/check_pex.tcl CELL...)"; exit 1 }

# The files of a cell, or an error naming the first that is missing.
proc inputs {cell} {
    set fs [crosscheck::files $cell [pwd]]
    foreach f $fs {
        if {![file exists $f]} {
            set step [expr {[string match */build/pex/* $f] ? "make pex" : [string match */build/kit/* $f] ? "make kit-references" : "make cells"}]
            error "missing $f ($step did not run or failed)"
        }
    }
    return $fs
}
# The net of the result furthest outside (or nearest to) the net bounds: {nets ratio}.
proc worst_net {res} {
    set worst {}; set far -1
    foreach row [dict get $res nets] {
        lassign $row a - - - r checked
        if {!$checked} continue
        set d [expr {$r eq "inf" ? "inf" : max($crosscheck::net_lo / $r, $r / $crosscheck::net_hi)}]
        if {$d > $far} { set far $d; set worst [list [join $a +] $r] }
    }
    return $worst
}
proc summary {res} {
    lassign [worst_net $res] n r
    lassign [crosscheck::spread $res] lo hi
    set s "worst net $n [crosscheck::fmt $r] (nets >= $crosscheck::floor_fF fF: [crosscheck::fmt $lo] .. [crosscheck::fmt $hi], bounds $crosscheck::net_lo .. $crosscheck::net_hi);\
 total [crosscheck::fmt [lindex [dict get $res total] 2]] (bounds $crosscheck::total_lo .. $crosscheck::total_hi);\
 coupling [crosscheck::fmt [lindex [dict get $res coupling] 2]] (bounds $crosscheck::coupling_lo .. $crosscheck::coupling_hi)"
    if {![dict get $res ok]} { append s "; [join [dict get $res faults] {; }]" }
    return $s
}
# A copy of RC with the capacitors on any of NETS scaled by FACTOR, written to OUT.
proc scaled {rc nets factor out} {
    set lines {}
    set n 0
    foreach line [split [parasitics::slurp $rc] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $w 0]] && [llength $w] == 4 && ([crosscheck::net [lindex $w 1]] in $nets || [crosscheck::net [lindex $w 2]] in $nets)} {
            set line "[join [lrange $w 0 2]] [format %.6g [expr {[parasitics::value_fF [lindex $w 3]] * $factor}]]f"
            incr n
        }
        lappend lines $line
    }
    if {!$n} { error "no capacitor on [join $nets +] in $rc" }
    spit $out [join $lines \n]
    return $out
}
# Does the result name NET among its net faults?
proc names_net {res net} {
    return [expr {[lsearch -glob [dict get $res faults] "net $net *"] >= 0}]
}

# ---- the cells as built ------------------------------------------------------------------------
set results {}
foreach cell [concat $cells $kit] {
    if {[catch {
        set fs [inputs $cell]
        set res [crosscheck::compare $cell {*}$fs]
    } err]} {
        record pex_$cell 0 $err
        continue
    }
    dict set results $cell $res
    record pex_$cell [dict get $res ok] [summary $res]
}

# ---- two nets no device tells apart ------------------------------------------------------------
# Two inverters on A, each driving nothing: their outputs can only be compared together.
spit $W/symmetric_magic.spice ".subckt sym A VGND VNB VPB VPWR
X0 a_1_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 a_1_1# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X2 a_2_2# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X3 a_2_2# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
C0 a_1_1# VGND 1f
C1 a_2_2# VGND 2f
C2 A VGND 1f
.ends
"
spit $W/symmetric_kpex.spice ".SUBCKT sym A VGND VPWR VPB sky130_gnd
X\$1 \\\$1 A VGND sky130_gnd sky130_fd_pr__nfet_01v8 l=0.15
+ w=0.52
X\$2 \\\$1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.84
X\$3 \\\$2 A VGND sky130_gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.52
X\$4 \\\$2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15
+ w=0.84
Cext_1 \\\$1 VGND 1.5f
Cext_2 \\\$2 sky130_gnd 1.5f
Cext_3 A VGND 1f
.ENDS
"
if {[catch {crosscheck::compare sym $W/symmetric_magic.spice $W/symmetric_magic.spice $W/symmetric_kpex.spice} res]} {
    record pex_match_symmetric 0 "could not compare $W/symmetric_magic.spice with $W/symmetric_kpex.spice: $res"
} else {
    set groups [lmap row [dict get $res nets] {list [lindex $row 0] [lindex $row 1] [lindex $row 2] [lindex $row 3]}]
    set want {{A A 1.0 1.0} {{a_1_1 a_2_2} {{$1} {$2}} 3.0 3.0}}
    set net_faults [lsearch -all -inline -glob [dict get $res faults] "net *"]
    record pex_match_symmetric [expr {$groups eq $want && ![llength $net_faults]}] \
        "classes {$groups}, expected {$want}[expr {[llength $net_faults] ? "; [join $net_faults {; }]" : ""}]"
}

# ---- planted -----------------------------------------------------------------------------------
set victim [lindex $cells 0]
if {![dict exists $results $victim]} {
    foreach n {past_high past_low inside_high inside_low one_of_set miswired} {
        record pex_plant_$n 0 "no result for $victim to plant into (see pex_$victim)"
    }
} else {
    lassign [crosscheck::files $victim [pwd]] rc lvs kpex
    # the heaviest net of the cell: the one the benches' delays lean on most
    set rows [lsort -real -decreasing -index 2 [lmap r [dict get $results $victim nets] {expr {[lindex $r 5] && [llength [lindex $r 0]] == 1 ? $r : [continue]}}]]
    lassign [lindex $rows 0] vnet - va vb r
    foreach {name target must_fail} [list \
        past_high [expr {$crosscheck::net_hi * 1.05}] 1 \
        past_low [expr {$crosscheck::net_lo * 0.95}] 1 \
        inside_high [expr {$crosscheck::net_hi * 0.95}] 0 \
        inside_low [expr {$crosscheck::net_lo * 1.05}] 0] {
        check pex_plant_$name {
            if {![llength $rows]} { error "$victim has no single net at or above $crosscheck::floor_fF fF" }
            set f [expr {$target / $r}]
            set res [crosscheck::compare $victim [scaled $rc $vnet $f $W/$name/${victim}_rc.spice] $lvs $kpex]
            set what "net $vnet of $victim scaled by [format %.3f $f] to ratio [format %.3f $target]"
            if {$must_fail} {
                set ok [expr {![dict get $res ok] && [names_net $res $vnet]}]
                list $ok "$what: [expr {$ok ? "caught" : "NOT caught"}]: [summary $res]"
            } else {
                list [dict get $res ok] "$what: [expr {[dict get $res ok] ? "passes" : "fails, though inside the bounds"}]: [summary $res]"
            }
        }
    }

    # one cell of the set failing: the verdict names it and only it
    check pex_plant_one_of_set {
        if {![llength $rows]} { error "$victim has no single net at or above $crosscheck::floor_fF fF" }
        set set_results $results
        dict set set_results $victim [crosscheck::compare $victim [scaled $rc $vnet 2.0 $W/one_of_set/${victim}_rc.spice] $lvs $kpex]
        set bad [crosscheck::failing $set_results]
        list [expr {$bad eq [list $victim]}] \
            "net $vnet of $victim doubled among [dict size $set_results] cells: failing {$bad}, expected {$victim}"
    }

    # a gate moved to another net in KLayout-PEX's netlist
    check pex_plant_miswired {
        set text [parasitics::slurp $kpex]
        set nets [lsort -unique [regexp -all -inline {\\\$[0-9]+} $text]]
        if {![regexp -line -indices {^X\S+ \S+ (\\\$[0-9]+) } $text -> gi]} { error "no device with a generated gate net in $kpex to move" }
        set g [string range $text {*}$gi]
        set other [lindex [lsearch -all -inline -exact -not $nets $g] 0]
        spit $W/miswired/${victim}_kpex.spice [string replace $text {*}$gi $other]
        set caught [catch {crosscheck::compare $victim $rc $lvs $W/miswired/${victim}_kpex.spice} err]
        list [expr {$caught && [string match "*nets do not correspond*" $err]}] \
            "gate $g of the first device with a generated gate moved to $other: [expr {$caught ? $err : "NOT caught: [summary $err]"}]"
    }
}

# every net at or above the floor of every cell doubled, then halved, one at a time
dict for {cell res} $results {
    check pex_plant_factor2_$cell {
        lassign [crosscheck::files $cell [pwd]] rc lvs kpex
        set missed {}; set n 0
        foreach row [dict get $res nets] {
            lassign $row a - - - - checked
            if {!$checked} continue
            foreach f {2.0 0.5} {
                incr n
                set pr [crosscheck::compare $cell [scaled $rc $a $f $W/factor2/${cell}_rc.spice] $lvs $kpex]
                if {[dict get $pr ok] || ![names_net $pr [join $a +]]} { lappend missed "[join $a +] x$f" }
            }
        }
        list [expr {$n > 0 && ![llength $missed]}] \
            "$n plants (each net >= $crosscheck::floor_fF fF x2 and x0.5): [expr {[llength $missed] ? "NOT caught: [join $missed {, }]" : "all caught"}]"
    }
}

# extresist's own R+C netlist: its coupling is on the substrate
check pex_plant_raw_coupling {
    set ref [lindex $kit 0]
    lassign [crosscheck::files $ref [pwd]] rc lvs kpex
    set raw [string map {_rc.spice _rc_raw.spice} $rc]
    if {![file exists $raw]} { error "missing $raw (make kit-references did not run or failed)" }
    set res [crosscheck::compare $ref $raw $lvs $kpex]
    set ok [expr {![dict get $res ok] && [lsearch -glob [dict get $res faults] "coupling *"] >= 0}]
    list $ok "$raw: [expr {$ok ? "caught" : "NOT caught"}]: [summary $res]"
}
exit [expr {$failed > 0}]
