# Independent accuracy bench of the Liberty files.  Sourced by
# tests/check_liberty.tcl, or run alone on any folder of Liberty files:
#   tclsh tests/liberty_bench.tcl [-clkq CORNER,...] [-faults] [-jobs N] [-work DIR] LIB...
# (-faults: also the planted faults, see accb::auto_faults; prints PASS/FAIL lines and the
# CPU time per corner.)
# It shares no code with the characteriser (char/): its own ngspice deck, its own
# measurement (edges found here in Tcl in the waveforms ngspice writes with wrdata), and
# OpenSTA's report_dcalc for what the Liberty says.  It reads from each file only what the
# file states: the index axes, the thresholds, the push-out criterion and the search
# resolution of the header, and (through OpenSTA) the table values.
#
#   CLK->Q (the corners named by -clkq): delay and transition, rise and fall, at a point
#     between index points (slew and load each the geometric mean of the two middle-low
#     index entries) within 3 % of OpenSTA's interpolated value.
#   setup and hold of D (every file): at the constraint tables' middle index point (CLK and
#     D slews), both D edges, with the middle delay-table load.  With D at the Liberty
#     value + res the flop must capture (Q's last 50 % crossing within (1 + push-out) x its
#     CLK->Q delay with D far from the edge, Q ending at the captured value); at the Liberty
#     value - res it must not.  res = the stated fraction of the cell's smallest CLK->Q in
#     the file (or the header's per-cell value if smaller).  So the file is within res of
#     the truth and never optimistic by more.
#
# Cost: one ngspice session per file, the models loaded once (about 3 s of the budget each).
# Every cell of the file is in the deck once, on one shared clock, each with its own D
# source and load: a transient holds one copy of each cell.  All the tests of a cell are
# clock edges of one transient (accb::cons_plan: two reference edges, the eight tests, and
# prep edges before the tests that follow a test meant to fail).  The time step cap of each
# transient is a fraction (step_div) of the smallest CLK->Q (in the Liberty) it measures.
# Numerical noise measured here (tt_025C_1v80, hamsff__dfxtp_tg_1, step cap /8, /32, /64 of
# the CLK->Q): the bench's own setup/hold boundary moves by up to 0.4 res, so a file whose
# value lies within about that of the end of its bracket can fail the "- res" side.
namespace eval accb {
    variable dir [file normalize [file dirname [info script]]]
    # maximum time step = the smallest CLK->Q (Liberty) the transient measures / step_div:
    # constraint transients 8, the CLK->Q transient 32 (three edges: cheap; at tt 0.5 V its
    # delays moved by up to 0.9 % from /8 to /128 and by 0.05 % from /32)
    variable step_div 8
    variable step_div_clkq 32
    if {[info exists ::env(ACCB_STEP_DIV)]} { set step_div $::env(ACCB_STEP_DIV) }
    if {[info exists ::env(ACCB_STEP_DIV_CLKQ)]} { set step_div_clkq $::env(ACCB_STEP_DIV_CLKQ) }
    # CLK->Q tolerance against OpenSTA's interpolation
    variable clkq_tol 0.03
    # cells per ngspice session (0: every cell of the file in one session).  Sessions of two
    # cells cost more in all than one session per file (eleven files of
    # 42 cells in all: 261 s against 219 s CPU, on a loaded machine): the model loading (about 3 s a
    # session) outweighs the time steps the cells of one circuit share
    variable group 0
    if {[info exists ::env(ACCB_GROUP)]} { set group $::env(ACCB_GROUP) }
    # Bound of each transient, by count (the same on every machine): ngspice stops it after N
    # time points ("stop after N", an interactive breakpoint), N = point_margin x its length /
    # its step cap.  The step cap alone makes length / cap points; the breakpoints of the PWL
    # sources and the error control at Q's edges add to that: the transients of the 14
    # committed files took 1.0 to 2.8 times length / cap, so 10 leaves a factor 3.6 over the
    # most seen and still stops a transient whose step has collapsed.  A transient that
    # reaches its bound fails its session by name ("time-point bound reached"); the session
    # quits there.
    variable point_margin 10
    if {[info exists ::env(ACCB_POINT_MARGIN)]} { set point_margin $::env(ACCB_POINT_MARGIN) }
    variable options "klu method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15 trtol=1"
}
source [file join $accb::dir liberty_reader.tcl]
source [file join $accb::dir .. sim spice_common.tcl]

proc accb::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc accb::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# ---- what the Liberty file states ----------------------------------------------------------
# Returns a dict: lib corner vdd temp section res_frac pushout thresholds, cells {cell {...}}
# with per cell: slews loads (delay axes), cslews dslews (constraint axes: CLK, D), dmin.
proc accb::lib_facts {file} {
    set text [slurp $file]
    set L [libr::lib_parse $text]
    set f [dict create file [file normalize $file] lib [lindex [dict get $L args] 0]]
    set corner [regsub {^hamsff__} [dict get $f lib] ""]
    dict set f corner $corner
    dict set f vdd [libr::lib_attr $L nom_voltage]
    dict set f temp [libr::lib_attr $L nom_temperature]
    # the model section from the project's corner table, else from the kit-style name
    if {[info exists ::hamsff::liberty_corners] && [dict exists $::hamsff::liberty_corners $corner]} {
        lassign [dict get $::hamsff::liberty_corners $corner] section tc vc
    } elseif {[regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$} $corner -> section neg t vi vf]} {
        set tc [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}]; set vc "$vi.$vf"
    } else { error "$file: corner '$corner' is not in hamsff::liberty_corners and not a kit-style name" }
    if {abs($vc - [dict get $f vdd]) > 1e-6 || abs($tc - [dict get $f temp]) > 1e-6} {
        error "$file: nom_voltage/nom_temperature [dict get $f vdd] V / [dict get $f temp] C differ from corner $corner ($vc V, $tc C)"
    }
    dict set f section $section
    # thresholds the bench uses: delays at 50 %, transitions 20-80 %, derate 1
    foreach {a want} {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
                      output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
                      slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1} {
        set v [libr::lib_attr $L $a]
        if {$v eq "" || abs($v - $want) > 1e-9} { error "$file: $a is '$v', the bench measures with $want" }
    }
    # the constraint criterion and resolution the header states
    set flat [regsub -all {\s*\n\s*\*\s*} $text " "]
    if {![regexp {bracketed to ([0-9.]+) ?% of the cell's CLK->Q} $flat -> r] && ![regexp {bracketed to ([0-9.]+) ?% of the (?:cell's )?smallest CLK->Q delay} $flat -> r]} {
        error "$file: the header states no search resolution ('bracketed to N % of the ... CLK->Q delay')"
    }
    dict set f res_frac [expr {$r / 100.0}]
    # of which delay: the smaller of rise and fall at the middle load at the constraint
    # row's clock slew ("row"), the smallest at the middle load over the constraint tables'
    # clock slews ("mid"), or the smallest in the table ("table")
    dict set f res_mode [expr {[string match "*at the row's related-pin slew*" $flat] ? "row" : [string match "*at the middle load over the constraint tables' clock slews*" $flat] ? "mid" : "table"}]
    # each cell's resolution in ns, when the header lists them: one value, or one per
    # constraint-table row (r0/r1/r2); the bench's point is the middle row
    set stated {}
    set num {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {[regexp "Search resolution \\(ns\\):((?:\\s*\[A-Za-z0-9_\]+ ${num}(?:/${num})*,?)+)" $flat -> l]} {
        foreach {- c v} [regexp -all -inline "(\[A-Za-z0-9_\]+) (${num}(?:/${num})*)" $l] {
            set vs [split $v /]
            dict set stated $c [lindex $vs [expr {[llength $vs] / 2}]]
        }
    }
    dict set f res_stated $stated
    if {![regexp {([0-9.]+) ?% CLK->Q push-out} $flat -> p]} { error "$file: the header states no push-out criterion ('N % CLK->Q push-out')" }
    dict set f pushout [expr {$p / 100.0}]
    set cells [dict create]
    foreach c [libr::lib_find $L cell] {
        set name [lindex [dict get $c args] 0]
        set cf [dict create]
        set dmin 1e300; set tabs {}
        foreach p [libr::lib_find $c pin] {
            set pin [lindex [dict get $p args] 0]
            foreach t [libr::lib_find $p timing] {
                set tt [libr::lib_attr $t timing_type]
                if {[libr::lib_attr $t related_pin] ne "CLK"} continue
                if {$pin eq "Q" && $tt eq "rising_edge"} {
                    foreach k {cell_rise cell_fall} {
                        foreach g [libr::lib_find $t $k] {
                            lassign [libr::lib_table $g] i1 i2 rows
                            dict set cf slews $i1; dict set cf loads $i2
                            lappend tabs $rows
                            foreach r $rows { foreach v $r { set dmin [expr {min($dmin, $v)}] } }
                        }
                    }
                }
                if {$pin eq "D" && $tt eq "setup_rising"} {
                    foreach g [libr::lib_find $t rise_constraint] {
                        lassign [libr::lib_table $g] i1 i2
                        dict set cf cslews $i1; dict set cf dslews $i2
                    }
                }
            }
        }
        foreach k {slews loads cslews dslews} {
            if {![dict exists $cf $k] || ![llength [dict get $cf $k]]} { error "$file: $name has no [expr {$k in {slews loads} ? "CLK->Q delay" : "setup"}] table with index axes" }
        }
        if {$dmin <= 0 || $dmin >= 1e300} { error "$file: $name has no positive CLK->Q delay" }
        dict set cf dmin $dmin
        # the delay the resolution is a fraction of
        set dres $dmin
        set col [expr {[llength [dict get $cf loads]] / 2}]
        set rowsl [dict get $cf cslews]
        switch [dict get $f res_mode] {
            row { set rowsl [list [lindex $rowsl [expr {[llength $rowsl] / 2}]]] }
            table { set rowsl {} }
        }
        if {[llength $rowsl]} {
            set dres 1e300
            foreach s $rowsl {
                set row [lsearch -real [dict get $cf slews] $s]
                if {$row < 0} { error "$file: $name: constraint clock slew $s is not an entry of the delay tables' slew index" }
                foreach rows $tabs { set dres [expr {min($dres, [lindex $rows $row $col])}] }
            }
        }
        dict set cf dres $dres
        dict set cells $name $cf
    }
    # ACCB_CELLS (debugging): only these cells
    if {[info exists ::env(ACCB_CELLS)]} { set cells [dict filter $cells script {k v} {expr {$k in $::env(ACCB_CELLS)}}] }
    dict set f cells $cells
    return $f
}

# A cell's constraint resolution (ns): the stated fraction of the cell's smallest CLK->Q in
# the file (over the whole table, or at the middle load over the constraint tables' clock
# slews when the header says so), or the value the header lists for the cell if that is
# smaller (a larger listed value would loosen the check; it is not taken).
proc accb::res_of {facts cell} {
    set r [expr {[dict get $facts res_frac] * [dict get $facts cells $cell dres]}]
    if {[dict exists $facts res_stated $cell]} { set r [expr {min($r, [dict get $facts res_stated $cell])}] }
    return $r
}

# The points a cell is checked at.  CLK->Q: slew and load between two index entries (the
# geometric mean of entries n/2-1 and n/2, a point no table holds); constraints: the middle
# entry of each constraint axis, the middle delay-table load.
proc accb::points {cf} {
    set out {}
    foreach {k ax} {slew slews load loads} {
        set a [dict get $cf $ax]; set i [expr {[llength $a] / 2 - 1}]
        dict set out og_$k [format %.4g [expr {sqrt([lindex $a $i] * [lindex $a [expr {$i + 1}]])}]]
    }
    foreach {k ax} {cs cslews ds dslews lmid loads} {
        set a [dict get $cf $ax]; dict set out $k [lindex $a [expr {[llength $a] / 2}]]
    }
    return $out
}

# ---- OpenSTA's view ------------------------------------------------------------------------
# One sta run per file: every cell instanced once with its own ports; report_dcalc at the
# CLK->Q point (off grid) and at the constraint point.  Returns {cell {d_r t_r d_f t_f
# cd_r cd_f setup_r setup_f hold_r hold_f}} (cd_*: CLK->Q at the constraint point, used
# only to time the stimulus) and the CPU seconds of the run.
proc accb::sta_values {facts libfile work tag} {
    set v "module accb_top (\n"
    set ports {}; set inst {}; set i 0
    dict for {c cf} [dict get $facts cells] {
        lappend ports "input clk$i" "input d$i" "output q$i"
        set con ".CLK(clk$i), .D(d$i), .Q(q$i)"
        if {[cell_pins $c] ne "" && "SET_B" in [cell_pins $c]} {
            lappend ports "input sb$i" "input rb$i"; append con ", .SET_B(sb$i), .RESET_B(rb$i)"
        }
        append inst "  $c f$i ($con);\n"
        incr i
    }
    append v "  [join $ports ",\n  "]\n);\n$inst" "endmodule\n"
    spit $work/sta_$tag.v $v
    set s "read_liberty [file normalize $libfile]\nread_verilog $work/sta_$tag.v\nlink_design accb_top\n"
    set i 0
    dict for {c cf} [dict get $facts cells] {
        set p [points $cf]
        append s "set_input_transition [dict get $p og_slew] \[get_ports clk$i\]\nset_load [dict get $p og_load] \[get_ports q$i\]\n"
        append s "puts \"@@ $c og\"\nreport_dcalc -from f$i/CLK -to f$i/Q -max -digits 6\n"
        append s "set_input_transition [dict get $p cs] \[get_ports clk$i\]\nset_input_transition [dict get $p ds] \[get_ports d$i\]\nset_load [dict get $p lmid] \[get_ports q$i\]\n"
        append s "puts \"@@ $c cd\"\nreport_dcalc -from f$i/CLK -to f$i/Q -max -digits 6\n"
        append s "puts \"@@ $c setup\"\nreport_dcalc -from f$i/CLK -to f$i/D -max -digits 6\n"
        append s "puts \"@@ $c hold\"\nreport_dcalc -from f$i/CLK -to f$i/D -min -digits 6\n"
        incr i
    }
    append s "puts \"@@ end\"\n"
    spit $work/sta_$tag.tcl $s
    lassign [timed_exec "sta -no_init -no_splash -exit $work/sta_$tag.tcl"] rc out cpu
    spit $work/sta_$tag.log $out
    if {[regexp -line {^.*(?:Error|Warning).*$} $out m]} { error "OpenSTA on $libfile: $m (see $work/sta_$tag.log)" }
    set res [dict create]
    foreach chunk [lrange [split [string map {"@@ " \x02} $out] \x02] 1 end] {
        if {![regexp {^(\S+) (og|cd|setup|hold)\n(.*)$} $chunk -> c part body]} continue
        foreach blk [split [regsub -all {\.{20,}} $body \x01] \x01] {
            if {![regexp {CLK \^ -> ([QD]) ([v^])} $blk -> to sym]} continue
            set e [expr {$sym eq "^" ? "r" : "f"}]
            switch $part {
                og { if {[regexp {Delay = ([-0-9.e+]+)} $blk -> x]} { dict set res $c d_$e $x }
                     if {[regexp {\nSlew = ([-0-9.e+]+)} $blk -> x]} { dict set res $c t_$e $x } }
                cd { if {[regexp {Delay = ([-0-9.e+]+)} $blk -> x]} { dict set res $c cd_$e $x } }
                default { if {[regexp {Check = ([-0-9.e+]+)} $blk -> x]} { dict set res $c ${part}_$e $x } }
            }
        }
    }
    dict for {c cf} [dict get $facts cells] {
        foreach k {d_r t_r d_f t_f cd_r cd_f setup_r setup_f hold_r hold_f} {
            if {![dict exists $res $c $k]} { error "OpenSTA gave no $k for $c in $libfile (see $work/sta_$tag.log)" }
        }
    }
    return [list $res $cpu]
}

# A command run under sh, with the CPU seconds (user + system) of its children.
proc accb::timed_exec {cmd} {
    set rc [catch {exec sh -c "$cmd; rc=\$?; times; exit \$rc" 2>@1} out]
    return [list $rc {*}[split_times $out]]
}
proc accb::split_times {out} {
    set lines [split [string trimright $out] \n]
    set cpu 0
    if {[regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines end] -> um us sm ss]} {
        set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
        set lines [lrange $lines 0 end-2]
    }
    return [list [join $lines \n] $cpu]
}

# The cell's pins in netlist order (from its extracted R+C netlist).
# (ACCB_NETLIST=c, for comparisons only: the C-only extraction instead of R+C)
proc accb::netlist {cell} {
    set kind [expr {[info exists ::env(ACCB_NETLIST)] ? $::env(ACCB_NETLIST) : "rc"}]
    return [file normalize [file join $accb::dir .. build cells $cell ${cell}_$kind.spice]]
}
proc accb::cell_pins {cell} {
    variable pins_cache
    if {![info exists pins_cache($cell)]} {
        set n [netlist $cell]
        if {![file exists $n]} { error "no netlist $n (make views)" }
        if {![regexp -line -nocase "^\\.subckt $cell (.*)$" [slurp $n] -> p]} { error "$n: no .subckt $cell" }
        set pins_cache($cell) [string trim $p]
    }
    return $pins_cache($cell)
}

# ---- stimulus ------------------------------------------------------------------------------
# A linear ramp whose 20-80 % time is SLEW lasts SLEW/0.6 from 0 to 100 %.
proc accb::ramp {slew} { expr {$slew / 0.6} }
# PWL text of a signal switching between 0 and VDD: EDGES is a list of {t50 level}, R the
# 0-100 % ramp; ns.
proc accb::pwl {v0 edges r vdd} {
    set p [list 0 [expr {$v0 * $vdd}]]; set v $v0; set last -1e300
    foreach e $edges {
        lassign $e t nv
        if {$nv == $v} continue
        set a [expr {$t - $r / 2.0}]; set b [expr {$t + $r / 2.0}]
        if {$a <= $last} { error "stimulus edges overlap at [format %.6g $t] ns" }
        lappend p [format %.9ge-9 $a] [expr {$v * $vdd}] [format %.9ge-9 $b] [expr {$nv * $vdd}]
        set v $nv; set last $b
    }
    return $p
}
# The clock: rising 50 % points at EDGES, high for half of PER each time.
proc accb::clock_pwl {edges per r vdd} {
    set e {}
    foreach t $edges { lappend e [list $t 1] [list [expr {$t + $per / 2.0}] 0] }
    return [pwl 0 $e $r $vdd]
}

# The constraint test plan (the same for every cell): a list of clock edges {name captured
# gap}, GAP the distance from the previous edge in periods.  The references (Q's CLK->Q with
# D far from the edge) come first, then the four tests at the Liberty value + res, chained:
# each captures the value opposite to the one the test before captured, so Q starts each
# test where the previous one left it (if a + res test does not capture, its check has
# failed anyway).  Then the four at - res; a test there is meant to fail and may leave Q
# either way (a hold test that fails captures the new D), so each after the first gets a
# prep edge (D far from it) that puts Q opposite to what the test captures.  A test before
# whose edge Q is not at the opposite value is not measured and its check fails, saying so.
# Test names: S (setup) or H (hold), the D edge r/f, the offset + or -.  Setup of a rising
# D captures 1; hold of a rising D (D rises after the edge) captures 0.
proc accb::cons_plan {} {
    return {{init 0 0.5} {ref_r 1 1} {ref_f 0 1} {Sr+ 1 1} {Sf+ 0 1} {Hf+ 1 1} {Hr+ 0 1}
            {Sr- 1 1} {prep 1 1} {Sf- 0 1} {prep 0 1} {Hf- 1 1} {prep 1 1} {Hr- 0 1}}
}
# The clock edges (50 % times) of a plan with period PER.
proc accb::plan_edges {plan per} {
    set e 0; set out {}
    foreach step $plan { set e [expr {$e + [lindex $step 2] * $per}]; lappend out $e }
    return $out
}
# D's edges for one cell over the plan: EDGES the clock's 50 % times, X the offsets by test
# name (ns, the value under test incl. +-res), PER the period.  Before each edge D takes
# the value the edge is meant to see long before it (half the gap before it); a setup test
# then switches D X before the edge, a hold test X after it.
proc accb::cons_d_edges {plan edges x per} {
    set d {}
    foreach step $plan e $edges {
        lassign $step name cap gap
        set pre [expr {$e - $gap * $per / 2.0}]
        switch -glob $name {
            S?? { lappend d [list $pre [expr {1 - $cap}]] [list [expr {$e - [dict get $x $name]}] $cap] }
            H?? { lappend d [list $pre $cap] [list [expr {$e + [dict get $x $name]}] [expr {1 - $cap}]] }
            default { lappend d [list $pre $cap] }
        }
    }
    return $d
}

# How many resolutions below the Liberty value the "- res" test of CELL's KIND (s setup, h
# hold) lies: 1, or the multiple a bound run gives it (accb::run's SELECT).
proc accb::minus_mult {facts cell kind} {
    set k [dict get {s setup h hold} $kind]
    expr {[dict exists $facts minus_mult $cell $k] ? [dict get $facts minus_mult $cell $k] : 1}
}

# ---- the session ---------------------------------------------------------------------------
# Writes the deck of one Liberty file's corner: an optional CLK->Q transient (off-grid point,
# the real file only) and one constraint transient per case ({name sta-values}).  Returns
# a dict with what the evaluation needs (edge times, files, windows).
proc accb::write_session {facts cases want_clkq work} {
    variable step_div; variable step_div_clkq; variable options
    set vdd [dict get $facts vdd]
    set cells [dict keys [dict get $facts cells]]
    set plan [cons_plan]
    set sess [dict create work $work vdd $vdd cells $cells plan $plan]
    set d "* hamsff Liberty accuracy bench [dict get $facts corner]: [llength $cells] cells, one copy each\n"
    append d ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $facts section]\n"
    append d ".temp [dict get $facts temp]\n.options $options\n"
    foreach c $cells { append d ".include [netlist $c]\n" }
    append d "VDD vdd 0 $vdd\n"
    set i 0
    foreach c $cells {
        set conn [lmap p [cell_pins $c] {
            switch $p { VGND - VNB {expr 0} VPWR - VPB - SET_B - RESET_B {expr {"vdd"}} CLK {expr {"clk"}} D {expr {"d$i"}} Q {expr {"q$i"}}
                        default { error "$c: pin $p has no role in the bench" } }
        }]
        append d "X$i $conn $c\nCL$i q$i 0 1f\nVD$i d$i 0 PWL(0 0 1 0)\n"
        incr i
    }
    append d "VCLK clk 0 PWL(0 0 1 0)\n"
    set ctl ".control\nset wr_singlescale\n"
    set qv [join [lmap i [lsearch -all $cells *] {format v(q%d) $i}] " "]
    set runs {}
    # CLK->Q at the off-grid point: init (Q 0), Q rises, Q falls; each cell at its own slew?
    # No: one clock for all, so the clock slew is the first cell's off-grid slew and every
    # cell's off-grid point uses the same axes (checked below).
    if {$want_clkq} {
        set p0 [points [dict get $facts cells [lindex $cells 0]]]
        set rb [ramp [dict get $p0 og_slew]]
        set dref 0; set dlo 1e300
        foreach c $cells {
            set p [points [dict get $facts cells $c]]
            if {[dict get $p og_slew] != [dict get $p0 og_slew]} { error "cells differ in their slew axis; one clock cannot serve them" }
            set sv [dict get [lindex $cases 0 1] $c]
            set dref [expr {max($dref, [dict get $sv d_r], [dict get $sv d_f])}]
            set dlo [expr {min($dlo, [dict get $sv d_r], [dict get $sv d_f])}]
        }
        set cap [expr {$dlo / $step_div_clkq}]
        # generous: the window must hold Q's edge even when the file is far off
        set per [expr {6.0 * $dref + 2.0 * $rb}]
        set edges [lmap k {0 1 2} {expr {$per * (1 + $k)}}]
        set i 0
        foreach c $cells {
            set p [points [dict get $facts cells $c]]
            append ctl "alter CL$i = [dict get $p og_load]e-12\n"
            append ctl "alter @VD$i\[pwl\] = \[ [pwl 0 [list [list [expr {[lindex $edges 1] - $per / 2}] 1] [list [expr {[lindex $edges 2] - $per / 2}] 0]] $rb $vdd] \]\n"
            incr i
        }
        append ctl "alter @VCLK\[pwl\] = \[ [clock_pwl $edges $per $rb $vdd] \]\n"
        set tstop [expr {[lindex $edges end] + $per - $rb}]
        append ctl [tran_bounded clkq $cap $tstop $work/clkq.dat $qv]
        dict lappend sess transients clkq
        dict set sess clkq [dict create file $work/clkq.dat edges $edges per $per rb $rb]
    }
    # constraint transients, one per case
    set k 0
    foreach case $cases {
        lassign $case cname sv
        # period: the widest D offset plus the ramps, and the slowest CLK->Q, with margin
        set xm 0; set dref 0; set dlo 1e300; set rd 0; set rb 0
        set p0 [points [dict get $facts cells [lindex $cells 0]]]
        foreach c $cells {
            set cf [dict get $facts cells $c]; set p [points $cf]
            if {[dict get $p cs] != [dict get $p0 cs]} { error "cells differ in their constraint CLK slew; one clock cannot serve them" }
            set res [res_of $facts $c]
            set v [dict get $sv $c]
            foreach q {setup_r setup_f hold_r hold_f} { set xm [expr {max($xm, abs([dict get $v $q]) + (1 + [minus_mult $facts $c [string index $q 0]]) * $res)}] }
            set dref [expr {max($dref, [dict get $v cd_r], [dict get $v cd_f])}]
            set dlo [expr {min($dlo, [dict get $v cd_r], [dict get $v cd_f])}]
            set rd [expr {max($rd, [ramp [dict get $p ds]])}]
        }
        set rb [ramp [dict get $p0 cs]]
        set cap [expr {$dlo / $step_div}]
        set per [expr {max(4.0 * ($xm + $rd) + 2.0 * $rb, 4.0 * $dref + 2.0 * $rb)}]
        set edges [plan_edges $plan $per]
        set i 0
        set xs {}
        foreach c $cells {
            set cf [dict get $facts cells $c]; set p [points $cf]
            set res [res_of $facts $c]
            set v [dict get $sv $c]
            set x {}
            foreach {t q} {Sr setup_r Sf setup_f Hr hold_r Hf hold_f} {
                dict set x $t+ [expr {[dict get $v $q] + $res}]
                dict set x $t- [expr {[dict get $v $q] - [minus_mult $facts $c [string index $q 0]] * $res}]
            }
            dict set xs $c $x
            append ctl "alter CL$i = [dict get $p lmid]e-12\n"
            append ctl "alter @VD$i\[pwl\] = \[ [pwl 0 [cons_d_edges $plan $edges $x $per] [ramp [dict get $p ds]] $vdd] \]\n"
            incr i
        }
        append ctl "alter @VCLK\[pwl\] = \[ [clock_pwl $edges $per $rb $vdd] \]\n"
        set tstop [expr {[lindex $edges end] + $per - $rb}]
        append ctl [tran_bounded cons_$cname $cap $tstop $work/cons_$k.dat $qv]
        dict lappend sess transients cons_$cname
        dict set sess cons $cname [dict create file $work/cons_$k.dat edges $edges per $per rb $rb x $xs]
        incr k
    }
    append ctl "quit\n.endc\n"
    # the first transient's stimulus is the deck's own (alter needs the sources to exist)
    spit $work/bench.sp "$d$ctl.end\n"
    spice_rundir $work
    return $sess
}

# The control lines of one transient NAME (step cap CAP, length TSTOP, ns) under its
# time-point bound (see point_margin; sim/spice_common.tcl's spice_tran_bounded), then the
# waveforms of QV written to DAT.
proc accb::tran_bounded {name cap tstop dat qv} {
    variable point_margin
    set cap [format %.6g $cap]; set tstop [format %.9g $tstop]
    set n [expr {int(ceil($point_margin * $tstop / $cap))}]
    return "[spice_tran_bounded $name "${cap}n ${tstop}n 0 ${cap}n" [format %.9g [expr {$tstop * 1e-9}]] $n]wrdata $dat $qv\n"
}

# ---- measurement -----------------------------------------------------------------------------
# wrdata with wr_singlescale: time then one column per vector.  Returns {t {q0 ...}}.
proc accb::read_dat {file ncol} {
    set t {}
    for {set i 0} {$i < $ncol} {incr i} { set col($i) {} }
    set h [open $file]
    while {[gets $h line] >= 0} {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $ncol + 1 || ![string is double -strict [lindex $f 0]]} continue
        lappend t [expr {[lindex $f 0] * 1e9}]
        for {set i 0} {$i < $ncol} {incr i} { lappend col($i) [lindex $f [expr {$i + 1}]] }
    }
    close $h
    if {![llength $t]} { error "$file: no data" }
    set cols {}
    for {set i 0} {$i < $ncol} {incr i} { lappend cols $col($i) }
    return [list $t $cols]
}
# first index with t >= x
proc accb::bsearch {t x} {
    set lo 0; set hi [llength $t]
    while {$lo < $hi} { set m [expr {($lo + $hi) / 2}]; if {[lindex $t $m] < $x} { set lo [expr {$m + 1}] } else { set hi $m } }
    return $lo
}
# Crossings of LEVEL in direction DIR (r/f) within [T0, T1], linearly interpolated.
proc accb::crossings {t v level dir t0 t1} {
    set out {}
    set i [expr {max(1, [bsearch $t $t0])}]; set n [llength $t]
    for {} {$i < $n} {incr i} {
        set tb [lindex $t $i]
        if {$tb > $t1} break
        set va [lindex $v [expr {$i - 1}]]; set vb [lindex $v $i]
        if {($dir eq "r" && $va < $level && $vb >= $level) || ($dir eq "f" && $va > $level && $vb <= $level)} {
            set ta [lindex $t [expr {$i - 1}]]
            lappend out [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
        }
    }
    return $out
}
proc accb::value_at {t v x} { lindex $v [expr {max(0, [bsearch $t $x] - 1)}] }
# One Q edge after a clock edge at E (window from its ramp up to the next clock ramp):
# {delay transition final-level level-before} with the delay from the last 50 % crossing
# in DIR ("" when none).
proc accb::edge {t v vdd e wend dir rb} {
    set w0 [expr {$e - $rb / 2.0}]
    set c50 [crossings $t $v [expr {0.5 * $vdd}] $dir $w0 $wend]
    set lvl [value_at $t $v $wend]
    set before [value_at $t $v $w0]
    if {![llength $c50]} { return [list "" "" $lvl $before] }
    set t50 [lindex $c50 end]
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    lassign [expr {$dir eq "r" ? [list $lo $hi] : [list $hi $lo]}] first second
    set a [lindex [crossings $t $v $first $dir $w0 $t50] end]
    set b [lindex [crossings $t $v $second $dir $t50 $wend] 0]
    set tr [expr {$a ne "" && $b ne "" ? $b - $a : ""}]
    return [list [expr {$t50 - $e}] $tr $lvl $before]
}

# ---- evaluation ------------------------------------------------------------------------------
# CLK->Q checks of every cell: {cell {ok detail wrong}}, WRONG: the measured values that are
# off (d_r t_r d_f t_f).
proc accb::eval_clkq {facts sess sv} {
    variable clkq_tol
    set s [dict get $sess clkq]; set vdd [dict get $sess vdd]; set cells [dict get $sess cells]
    lassign [read_dat [dict get $s file] [llength $cells]] t cols
    set edges [dict get $s edges]; set per [dict get $s per]; set rb [dict get $s rb]
    set out {}
    foreach c $cells v $cols {
        set p [points [dict get $facts cells $c]]
        lassign [edge $t $v $vdd [lindex $edges 1] [expr {[lindex $edges 2] - $rb / 2}] r $rb] dr tr
        lassign [edge $t $v $vdd [lindex $edges 2] [expr {[lindex $edges 2] + $per - $rb / 2}] f $rb] df tf
        set m [dict create d_r $dr t_r $tr d_f $df t_f $tf]
        set ok 1; set det {}; set wrong {}
        foreach k {d_r t_r d_f t_f} {
            set b [dict get $m $k]; set l [dict get $sv $c $k]
            if {$b eq "" || $b <= 0} { set ok 0; lappend det "$k bench none, Liberty $l"; continue }
            set e [expr {($l - $b) / $b}]
            # the sense of a miss: a Liberty value below the bench's is optimistic
            if {abs($e) > $clkq_tol} { set ok 0; lappend wrong $k:[expr {$e < 0 ? "optimistic" : "pessimistic"}] }
            lappend det [format "%s %.4g/%.4g (%+.2f %%)" $k $l $b [expr {100 * $e}]]
        }
        dict set out $c [list $ok "slew [dict get $p og_slew] load [dict get $p og_load]: Liberty (OpenSTA)/bench [join $det {, }]" $wrong]
    }
    return $out
}
# Constraint checks of one case: {cell {setup {ok detail wrong} hold {ok detail wrong}}},
# WRONG: the measured tests (not those left unmeasured by the test before) that went the
# wrong way, as D edge and offset sign (r+ f- ...).
proc accb::eval_cons {facts sess cname sv} {
    set s [dict get $sess cons $cname]; set vdd [dict get $sess vdd]; set cells [dict get $sess cells]
    lassign [read_dat [dict get $s file] [llength $cells]] t cols
    set edges [dict get $s edges]; set per [dict get $s per]; set rb [dict get $s rb]
    set plan [dict get $sess plan]
    set out {}
    foreach c $cells v $cols {
        set cf [dict get $facts cells $c]
        set res [res_of $facts $c]
        set r {}
        foreach step $plan e $edges e2 [lrange $edges 1 end] {
            lassign $step name cap
            set dir [expr {$cap ? "r" : "f"}]
            set wend [expr {($e2 eq "" ? $e + $per : $e2) - $rb / 2.0}]
            dict set r $name [edge $t $v $vdd $e $wend $dir $rb]
        }
        set ref_r [lindex [dict get $r ref_r] 0]; set ref_f [lindex [dict get $r ref_f] 0]
        set x [dict get $s x $c]
        foreach kind {setup hold} K {S H} {
            set ok 1; set det {}; set wrong {}
            if {$ref_r eq "" || $ref_f eq ""} { dict set out $c $kind [list 0 "no reference CLK->Q (Q did not switch with D far from the edge)" {}]; continue }
            foreach de {r f} {
                set L [dict get $sv $c ${kind}_$de]
                set words {}
                foreach sign {+ -} {
                    set name $K$de$sign
                    set cap [dict get {Sr 1 Sf 0 Hr 0 Hf 1} $K$de]
                    set ref [expr {$cap ? $ref_r : $ref_f}]
                    lassign [dict get $r $name] dl - lvl before
                    if {$cap ? $before > 0.5 * $vdd : $before < 0.5 * $vdd} {
                        set ok 0
                        lappend words "at $sign res NOT MEASURED: Q already at the value before the edge (the test before did not capture)"
                        continue
                    }
                    set right [expr {$cap ? $lvl > 0.5 * $vdd : $lvl < 0.5 * $vdd}]
                    set pass [expr {$dl ne "" && $dl > 0 && $dl <= (1 + [dict get $facts pushout]) * $ref && $right}]
                    set want [expr {$sign eq "+"}]
                    if {$pass != $want} { set ok 0; lappend wrong $de$sign }
                    set how [expr {$dl eq "" ? "Q did not switch" : [format "CLK->Q %.4g (%+.1f %% of %.4g)%s" $dl [expr {100 * ($dl / $ref - 1)}] $ref [expr {$right ? "" : ", Q ends wrong"}]]}]
                    lappend words [format "at %s res %s %s" $sign [expr {$pass ? "captures" : "fails"}] $how]
                }
                lappend det [format "D%s %.4g: %s" [expr {$de eq "r" ? "^" : "v"}] $L [join $words {; }]]
            }
            dict set out $c $kind [list $ok [format "%s (res %.3g, push-out %g %%): %s" $kind $res [expr {100 * [dict get $facts pushout]}] [join $det { | }]] $wrong]
        }
    }
    return $out
}

# ---- planted faults: edited copies of a Liberty file ---------------------------------------
# Apply FN to every number of the values() of the tables of KINDS inside the timing groups
# of TYPE of CELL's pin PIN ("" = every cell).  FN gets the number, the row and the column.
proc accb::edit_tables {text cell pin type kinds fn} {
    set groups {}
    foreach {cs ce name} [groups $text 0 [string length $text] cell] {
        if {$cell ne "" && $name ne $cell} continue
        foreach {ps pe pname} [groups $text $cs $ce pin] {
            if {$pname ne $pin} continue
            foreach {ts te -} [groups $text $ps $pe timing] {
                if {[string first "timing_type : \"$type\";" [string range $text $ts $te]] >= 0} { lappend groups $ts $te }
            }
        }
    }
    # edit from the end so that earlier indices stay valid
    foreach {te ts} [lreverse $groups] { set text [string replace $text $ts $te [edit_group [string range $text $ts $te] $kinds $fn]] }
    return $text
}
# The groups TYPE ("name") { ... } directly or deeper inside [FROM, TO): {start end name ...}.
proc accb::groups {text from to type} {
    set out {}; set i $from
    while {[regexp -start $i -indices "\\m$type \\((\"(\[^\"\]*)\")?\\) \\\{" $text m - nm] && [lindex $m 0] < $to} {
        set open [lindex $m 1]
        set close [match_brace $text $open]
        lappend out [lindex $m 0] $close [expr {[lindex $nm 0] >= 0 ? [string range $text {*}$nm] : ""}]
        set i [expr {$close + 1}]
    }
    return $out
}
proc accb::match_brace {text open} {
    set depth 0; set i $open
    while {[regexp -start $i -indices {[{}]} $text m]} {
        set i [lindex $m 0]
        if {[string index $text $i] eq "\{"} { incr depth } else { incr depth -1; if {$depth == 0} { return $i } }
        incr i
    }
    error "unbalanced braces after offset $open"
}
proc accb::edit_group {grp kinds fn} {
    foreach kind $kinds {
        set g 0
        while {[regexp -start $g -indices "$kind \\(\[^)\]*\\) \\\{\[^\}\]*?values\\((\[^;\]*)\\);" $grp m vi]} {
            set rows [regexp -all -inline {"[^"]*"} [string range $grp {*}$vi]]
            set nr {}; set ri 0
            foreach row $rows {
                set ci 0; set nn {}
                foreach n [split [string trim $row \"] ,] { lappend nn [{*}$fn [string trim $n] $ri $ci]; incr ci }
                lappend nr "\"[join $nn {, }]\""
                incr ri
            }
            set new [join $nr ", \\\n              "]
            set grp [string replace $grp {*}$vi $new]
            set g [expr {[lindex $vi 0] + [string length $new]}]
        }
    }
    return $grp
}
proc accb::f_zero {x r c} { return 0 }
proc accb::f_shift {d x r c} { format %.4g [expr {$x + $d}] }
# halve the four entries around the off-grid point (rows/columns n/2-1 and n/2)
proc accb::f_halve_mid {n x r c} {
    set a [expr {$n / 2 - 1}]
    if {$r in [list $a [expr {$a + 1}]] && $c in [list $a [expr {$a + 1}]]} { return [format %.4g [expr {$x / 2.0}]] }
    return $x
}

# ---- driver -----------------------------------------------------------------------------------
# Run the bench on Liberty files.  LIBS: list of files; CLKQ: corners that get the CLK->Q
# check; FAULTS: {corner {fault-name {cell pin type kinds fn what} ...}} planted in copies
# of that corner's file (checked in the same session).  JOBS sessions at a time.  SELECT
# (a bound run): {corner {cell {setup B hold B}}}: only these cells of these corners, their
# constraints only, the "- res" test at B resolutions below the file's value.
# Returns a list of records {name ok detail wrong} (WRONG as accb::eval_clkq and
# accb::eval_cons give it) and the CPU time per corner.
proc accb::run {libs clkq faults jobs work {prefix liberty_acc} {select {}}} {
    variable group
    file mkdir $work
    set recs {}; set sessions {}; set cpu [dict create]; set corners {}
    foreach lib $libs {
        set tag [file rootname [file tail $lib]]
        if {[catch {lib_facts $lib} facts]} { lappend recs [list ${prefix}_read_$tag 0 "could not read: $facts"]; continue }
        set corner [dict get $facts corner]
        if {[dict size $select]} {
            if {![dict exists $select $corner]} continue
            set keep [dict get $select $corner]
            dict set facts cells [dict filter [dict get $facts cells] script {k v} {dict exists $keep $k}]
            dict set facts minus_mult $keep
        }
        # one folder, one set of sessions and one set of records per corner: a second file
        # of a corner already given would share them
        if {[dict exists $cpu $corner]} { lappend recs [list ${prefix}_read_$tag 0 "corner $corner is already given by another file of this run"]; continue }
        # a file that holds no cell (none works at its corner) has nothing to check
        if {![dict size [dict get $facts cells]]} continue
        set wd [file normalize $work/$corner]; file delete -force $wd; file mkdir $wd
        dict set cpu $corner 0
        # the cases: the file itself and the planted faults of this corner
        set cases {}; set fl {}
        if {[catch {
            lassign [sta_values $facts $lib $wd real] sv c0
            dict set cpu $corner [expr {[dict get $cpu $corner] + $c0}]
            lappend cases [list real $sv {}]
            if {[dict exists $faults $corner]} {
                foreach copy [dict get $faults $corner] {
                    lassign $copy cname edits fs
                    set ft [slurp $lib]
                    foreach ed $edits {
                        set before $ft
                        set ft [edit_tables $ft {*}$ed]
                        if {$ft eq $before} { error "planted fault copy $cname: edit '$ed' changed nothing" }
                    }
                    spit $wd/fault_$cname.lib $ft
                    lassign [sta_values $facts $wd/fault_$cname.lib $wd $cname] fv c1
                    dict set cpu $corner [expr {[dict get $cpu $corner] + $c1}]
                    # the cells a copy touches; only a constraint edit needs a transient
                    set tcells [lsort -unique [lmap ed $edits {expr {[lindex $ed 0] eq "" ? [dict keys [dict get $facts cells]] : [lindex $ed 0]}}]]
                    set tcells [lsort -unique [concat {*}$tcells]]
                    if {[llength [lsearch -all -regexp [lmap ed $edits {lindex $ed 2}] {setup|hold}]]} { lappend cases [list $cname $fv $tcells] }
                    foreach f $fs { lappend fl [list $cname $fv {*}$f] }
                }
            }
            # the cells in groups of GROUP (default all), one ngspice session each
            set cl [dict keys [dict get $facts cells]]
            set gs [expr {$group > 0 ? $group : [llength $cl]}]
            set gi 0
            for {set i 0} {$i < [llength $cl]} {incr i $gs} {
                set gc [lrange $cl $i [expr {$i + $gs - 1}]]
                set gf [dict replace $facts cells [dict filter [dict get $facts cells] script {k v} {expr {$k in $gc}}]]
                set gcases [lmap cs $cases {expr {[lindex $cs 0] eq "real" || [llength [lmap c $gc {expr {$c in [lindex $cs 2] ? $c : [continue]}}]] ? $cs : [continue]}}]
                set gwd $wd/g$gi; file mkdir $gwd
                set sess [write_session $gf $gcases [expr {$corner in $clkq && ![dict size $select]}] $gwd]
                lappend sessions [list $corner $gi $gf $gcases $sess $gwd]
                incr gi
            }
        } err]} {
            lappend recs [list ${prefix}_bench_$corner 0 "could not set up: $err"]; continue
        }
        dict set corners $corner [list $facts $sv $fl]
    }
    # the ngspice sessions, JOBS at a time, each in its own folder (bench.sp, .spiceinit, log,
    # waveforms); each transient bounded by its number of time points (see point_margin)
    set cmds [lmap s $sessions {list "[lindex $s 0]/[lindex $s 1]" "cd '[lindex $s 5]' && ngspice -b bench.sp > bench.log 2>&1"}]
    set done [pool $cmds $jobs]
    foreach s $sessions { lassign $s corner gi; dict set cpu $corner [expr {[dict get $cpu $corner] + [lindex [dict get $done $corner/$gi] 1]}] }
    # per session: its cells' checks; the planted faults' verdicts gathered per corner
    set fverd {}
    foreach s $sessions {
        lassign $s corner gi facts cases sess wd
        lassign [dict get $done $corner/$gi] rc
        set cells [dict get $sess cells]
        set log [expr {[file exists $wd/bench.log] ? [slurp $wd/bench.log] : ""}]
        # a transient that reached its time-point bound, or did not run to its end: the session
        # fails by name, unmeasured
        set faults [spice_tran_faults $log [dict get $sess transients]]
        set bound [lmap {tn why} $faults {expr {[string match "time-point bound*" $why] ? "$tn: $why" : [continue]}}]
        if {[llength $bound]} {
            variable point_margin
            lappend recs [list ${prefix}_bench_${corner}_[join $cells _] 0 "time-point bound reached: [join $bound {, }] (bound $point_margin x length / step cap; see $wd/bench.log)"]
            continue
        }
        set errs [regexp -all -inline -line {^.*(?:[Ee]rror|aborted|Timestep too small).*$} $log]
        if {$rc || [llength $errs]} {
            lappend recs [list ${prefix}_bench_${corner}_[join $cells _] 0 "ngspice failed (rc $rc): [lindex $errs 0] (see $wd/bench.log)"]
            continue
        }
        set short [lmap {tn why} $faults {expr {$why ne "" ? "$tn: $why" : [continue]}}]
        if {[llength $short]} {
            lappend recs [list ${prefix}_bench_${corner}_[join $cells _] 0 "a transient did not run to its end: [join $short {, }] (see $wd/bench.log)"]
            continue
        }
        set sv [lindex $cases 0 1]
        if {$corner in $clkq && ![dict size $select]} {
            if {[catch {eval_clkq $facts $sess $sv} cq]} {
                foreach c $cells { lappend recs [list ${prefix}_clkq_${c}_$corner 0 "could not measure: $cq"] }
            } else {
                dict for {c r} $cq { lappend recs [list ${prefix}_clkq_${c}_$corner {*}$r] }
            }
        }
        if {[catch {eval_cons $facts $sess real $sv} cr]} {
            foreach c $cells { foreach k {setup hold} { lappend recs [list ${prefix}_${k}_${c}_$corner 0 "could not measure: $cr"] } }
        } else {
            set note [format " \[%s: %d cells in %d sessions, CPU %.1f s\]" $corner [dict size [dict get [lindex [dict get $corners $corner] 0] cells]] \
                [llength [lsearch -all -index 0 $sessions $corner]] [dict get $cpu $corner]]
            dict for {c r} $cr { foreach k {setup hold} { lappend recs [list ${prefix}_${k}_${c}_$corner [lindex [dict get $r $k] 0] "[lindex [dict get $r $k] 1][expr {$k eq "setup" ? $note : ""}]" [lindex [dict get $r $k] 2]] } }
        }
        foreach f [lindex [dict get $corners $corner] 2] {
            lassign $f cname fv fname kind
            if {[catch {
                if {$kind eq "clkq"} {
                    set fr [eval_clkq $facts $sess $fv]
                } elseif {[dict exists $sess cons $cname]} {
                    set fr [dict map {c r} [eval_cons $facts $sess $cname $fv] {dict get $r $kind}]
                } else { set fr {} }
                dict for {c r} $fr { dict set fverd $corner $fname $c $r }
            } err]} { dict set fverd $corner $fname ERROR $err }
        }
    }
    # planted faults: the check that owns each must fail on the copy, by name
    dict for {corner cd} $corners {
        lassign $cd facts sv fl
        foreach f $fl {
            lassign $f cname fv fname kind fcells pattern what
            if {[catch {
                if {![dict exists $fverd $corner $fname]} { error "no session measured it" }
                set fr [dict get $fverd $corner $fname]
                if {[dict exists $fr ERROR]} { error [dict get $fr ERROR] }
                # the cells the fault touched; each must be caught under its own check name, by
                # a measured value that is off (not by a test left unmeasured)
                set touched [expr {$fcells eq "" ? [must_catch $facts $sv $kind] : $fcells}]
                foreach c $touched { if {![dict exists $fr $c]} { error "$c was not measured on the copy" } }
                set caught [lmap c $touched {expr {[llength [lsearch -all -glob [lindex [dict get $fr $c] 2] $pattern]] ? "${prefix}_${kind}_${c}_$corner" : [continue]}}]
                set missed [lmap c $touched {expr {[llength [lsearch -all -glob [lindex [dict get $fr $c] 2] $pattern]] ? [continue] : $c}}]
                set ok [expr {[llength $touched] && ![llength $missed]}]
                set fwrong [lsort -unique [concat {*}[lmap c $touched {lindex [dict get $fr $c] 2}]]]
                set det "$what: [expr {$ok ? "caught by [join $caught {, }]" : "MISSED in [join $missed {, }]"}]"
                if {[llength $touched] == 1} { append det " ([lindex [dict get $fr [lindex $touched 0]] 1])" }
            } err]} { set ok 0; set det "could not run: $err"; set fwrong {} }
            lappend recs [list ${prefix}_fault_${fname}_$corner $ok $det $fwrong]
        }
    }
    return [list $recs $cpu]
}
# Cells a zeroed constraint must be caught in: those whose Liberty value at the point is
# more than two resolutions away from zero in some direction (nearer, zero is a right answer).
proc accb::must_catch {facts sv kind} {
    set out {}
    dict for {c cf} [dict get $facts cells] {
        set res [res_of $facts $c]
        foreach de {r f} { if {abs([dict get $sv $c ${kind}_$de]) > 2 * $res} { lappend out $c; break } }
    }
    return $out
}
# Run shell commands ({key cmd} ...) JOBS at a time; returns {key {rc cpu-seconds}}.
proc accb::pool {cmds jobs} {
    variable pool_state
    set pool_state(todo) $cmds; set pool_state(running) 0; set pool_state(res) {}
    while {[llength $pool_state(todo)] || $pool_state(running)} {
        while {$pool_state(running) < $jobs && [llength $pool_state(todo)]} {
            lassign [lindex $pool_state(todo) 0] key cmd
            set pool_state(todo) [lrange $pool_state(todo) 1 end]
            set h [open "|sh -c {$cmd; rc=\$?; times; exit \$rc} 2>@1" r]
            fconfigure $h -blocking 0
            set pool_state(out,$h) ""
            fileevent $h readable [list accb::pool_read $h $key]
            incr pool_state(running)
        }
        vwait accb::pool_state(running)
    }
    return $pool_state(res)
}
proc accb::pool_read {h key} {
    variable pool_state
    append pool_state(out,$h) [read $h]
    if {![eof $h]} return
    fconfigure $h -blocking 1
    set rc 0
    if {[catch {close $h} msg opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    lassign [split_times $pool_state(out,$h)] - cpu
    unset pool_state(out,$h)
    dict set pool_state(res) $key [list $rc $cpu]
    incr pool_state(running) -1
}
# The planted faults of the bench for a Liberty file (see accb::run): copies of the file,
# each {name {edit ...} {fault ...}}; an edit is {cell pin timing-type table-kinds fn}, a
# fault {name check-kind cells-that-must-fail pattern description} ("" cells: every cell
# whose value is not within two resolutions of what the fault wrote; PATTERN: what must be
# found wrong, a glob over the check's wrong items: d_r:* for the CLK->Q rise delay (d_r:optimistic
# when the file's value is below the bench's), *+ for a test at the Liberty value + res, i.e.
# the file optimistic).
#   delay_halved: the first cell's CLK->Q rise delay halved around the off-grid point
#     (the four entries that enclose it), caught by its CLK->Q check;
#   setup_zero: every setup value written as 0 (a characteriser that writes 0), caught by
#     the setup check of every cell whose setup is not within 2 res of 0;
#   hold_optimistic: the last cell's hold values 3 res smaller, caught by its hold check.
# Each copy is checked in its own transient (a fault that breaks one test must not decide
# another fault's verdict).
proc accb::standard_faults {facts {kinds {clkq cons}}} {
    set cells [dict keys [dict get $facts cells]]
    set c [lindex $cells 0]; set h [lindex $cells end]
    set n [llength [dict get $facts cells $c slews]]
    set res [res_of $facts $h]
    set out {}
    if {"clkq" in $kinds} {
        lappend out [list halved [list [list $c Q rising_edge cell_rise [list accb::f_halve_mid $n]]] \
            [list [list delay_halved clkq [list $c] d_r:* "$c CLK->Q rise delay halved around the off-grid point (the four table entries that enclose it)"]]]
    }
    if {"cons" in $kinds} {
        lappend out [list setup0 [list [list "" D setup_rising {rise_constraint fall_constraint} accb::f_zero]] \
            [list [list setup_zero setup "" * "every setup value of every cell written as 0"]]]
        lappend out [list hold3 [list [list $h D hold_rising {rise_constraint fall_constraint} [list accb::f_shift [expr {-3 * $res}]]]] \
            [list [list hold_optimistic hold [list $h] *+ [format "%s hold values made optimistic by 3 x res (%.4g ns)" $h [expr {3 * $res}]]]]]
    }
    return $out
}
# Where the planted faults go (FACTS: a list of lib_facts): the CLK->Q fault in the first
# file whose corner is in CLKQ, the constraint faults in the file with the fewest cells
# (the cheapest transient).  Returns the FAULTS dict of accb::run.
proc accb::auto_faults {factslist clkq} {
    set faults {}
    set fc [lsearch -inline -all -regexp [lmap f $factslist {dict get $f corner}] "^([join $clkq |])\$"]
    foreach f $factslist { if {[dict get $f corner] eq [lindex $fc 0]} { dict lappend faults [dict get $f corner] {*}[standard_faults $f clkq] } }
    # the constraint faults go into the first CLK->Q corner's file, whose genuine constraints
    # are all within their resolution, so a caught fault is the fault's own doing
    set best ""
    foreach f $factslist { if {[dict get $f corner] eq [lindex $fc 0] && [dict size [dict get $f cells]]} { set best $f } }
    if {$best ne ""} { dict lappend faults [dict get $best corner] {*}[standard_faults $best cons] }
    return $faults
}
# The CPU time of this process (Linux /proc), seconds.
proc accb::self_cpu {} {
    if {[catch {slurp /proc/self/stat} s]} { return 0 }
    set f [split [string range $s [expr {[string last ")" $s] + 2}] end] " "]
    return [expr {([lindex $f 11] + [lindex $f 12]) / 100.0}]
}

# ---- standalone --------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set top [file normalize [file join $accb::dir ..]]
    if {[file exists $top/tech/hamsff_tech.tcl]} { source $top/tech/hamsff_tech.tcl }
    set clkq {tt_025C_1v80 tt_025C_0v50 ss_n40C_0v50}; set plant 0; set jobs 2; set work $top/build/tests/liberty_bench
    set libs {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -clkq { set clkq [split [lindex $argv [incr i]] ,] }
            -faults { set plant 1 }
            -jobs { set jobs [lindex $argv [incr i]] }
            -work { set work [file normalize [lindex $argv [incr i]]] }
            default { lappend libs [file normalize $a] }
        }
    }
    set faults [expr {$plant ? [accb::auto_faults [lmap l $libs {accb::lib_facts $l}] $clkq] : {}}]
    set t0 [clock milliseconds]
    lassign [accb::run $libs $clkq $faults $jobs $work] recs cpu
    set nf 0
    foreach r $recs { lassign $r n ok d; if {!$ok} { incr nf }; puts "[expr {$ok ? "PASS" : "FAIL"}] $n $d" }
    set tot 0
    dict for {c s} $cpu { puts [format "CPU %-14s %6.1f s (ngspice + OpenSTA)" $c $s]; set tot [expr {$tot + $s}] }
    puts [format "CPU total %.1f s in sessions, %.1f s this Tcl process; wall %.1f s; %d failed" $tot [accb::self_cpu] [expr {([clock milliseconds] - $t0) / 1000.0}] $nf]
    exit [expr {$nf ? 1 : 0}]
}
