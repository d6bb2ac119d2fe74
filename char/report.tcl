# reports/liberty.md from the characteriser's results in build/.
# usage: tclsh char/report.tcl CELL...   (writes the Markdown to stdout)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source char/corners.tcl
set cells $argv
set kitcells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1}
set kitlibdir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# ---- a little Liberty reading for the kit's own values --------------------------------
# Body of the first group `NAME (ARG) {` at or after index `from` in text.
proc group_at {text start} {
    set i [string first "\{" $text $start]
    set depth 0
    set n [string length $text]
    for {set k $i} {$k < $n} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return [string range $text [expr {$i+1}] [expr {$k-1}]] } }
    }
    return ""
}
# All bodies of groups `name (...) {` directly findable in text (any depth).
proc groups {text name} {
    set out {}
    set re "(?:^|\\s)$name \\(\[^)\]*\\) \\x7b"
    set pos 0
    while {[regexp -start $pos -indices $re $text m]} {
        set b [group_at $text [lindex $m 0]]
        lappend out $b
        set pos [expr {[lindex $m 1] + [string length $b]}]
    }
    return $out
}
proc nums {s} { regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $s }
proc table {body kind} {
    if {![regexp "$kind \\(\[^)\]*\\) \\{(\[^\}\]*)\\}" $body -> t]} { return "" }
    regexp {index_1\s*\("([^"]*)"\)} $t -> i1
    set i2 ""; regexp {index_2\s*\("([^"]*)"\)} $t -> i2
    regexp {values\s*\((.*)\)} $t -> v
    return [list [nums $i1] [nums $i2] [nums [string map {\\ " "} $v]]]
}
proc interp1 {xs ys x} {
    set n [llength $xs]
    if {$n == 1} { return [lindex $ys 0] }
    set k 0
    while {$k < $n - 2 && $x > [lindex $xs [expr {$k+1}]]} { incr k }
    set x0 [lindex $xs $k]; set x1 [lindex $xs [expr {$k+1}]]
    set y0 [lindex $ys $k]; set y1 [lindex $ys [expr {$k+1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}
proc interp2 {tab x y} {
    lassign $tab i1 i2 v
    if {![llength $i2]} { return [interp1 $i1 $v $x] }
    set n2 [llength $i2]
    set col {}
    for {set r 0} {$r < [llength $i1]} {incr r} { lappend col [interp1 $i2 [lrange $v [expr {$r*$n2}] [expr {$r*$n2+$n2-1}]] $y] }
    return [interp1 $i1 $col $x]
}
proc kit_values {corner cell slew load cslew dslew} {
    set f $::kitlibdir/sky130_fd_sc_hd__$corner.lib
    if {![file exists $f]} { return "" }
    set t [slurp $f]
    set i [string first "cell (\"$cell\")" $t]
    if {$i < 0} { return "" }
    set c [group_at $t $i]
    regexp {cell_leakage_power : ([-0-9.eE+]+)} $c -> leak
    set res [dict create leakage $leak]
    foreach p [groups $c pin] {
        if {[regexp {^\s*$} $p]} continue
    }
    # pins by name
    set pos 0
    while {[regexp -start $pos -indices {pin \("(\w+)"\) \{} $c m nm]} {
        set name [string range $c {*}$nm]
        set body [group_at $c [lindex $m 0]]
        set pos [expr {[lindex $m 1] + 1}]
        if {$name eq "CLK"} { regexp {\n\s*capacitance : ([-0-9.eE+]+)} $body -> cap; dict set res clk_cap [expr {$cap * 1000}] }
        foreach tg [groups $body timing] {
            regexp {timing_type : "(\w+)"} $tg -> tt
            regexp {related_pin : "(\w+)"} $tg -> rp
            if {$name eq "Q" && $tt eq "rising_edge" && $rp eq "CLK"} {
                dict set res clkq_rise [interp2 [table $tg cell_rise] $slew $load]
                dict set res clkq_fall [interp2 [table $tg cell_fall] $slew $load]
            }
            if {$name eq "D" && $tt in {setup_rising hold_rising}} {
                set v [expr {max([interp2 [table $tg rise_constraint] $cslew $dslew], [interp2 [table $tg fall_constraint] $cslew $dslew])}]
                dict set res [expr {$tt eq "setup_rising" ? "setup" : "hold"}] $v
            }
        }
    }
    return $res
}
proc f {x} { if {$x eq "" || ![string is double -strict $x]} { return "-" }; format %.4g $x }

set out {}
proc P {args} { foreach a $args { append ::out $a \n } }
P "# Liberty characterisation" ""
P "Written by \`make liberty\` (char/report.tcl) from the results of \`char/char.tcl\`; the Liberty files are" \
  "\`lib/hamsff__<corner>.lib\`, one per corner of \`hamsff::liberty_corners\` in \`tech/hamsff_tech.tcl\`." \
  "CPU times are not written here (they change every run): \`build/char/cpu.txt\` after a build." ""
P "## Method" ""
P "- Netlists: each cell's Magic-extracted R+C netlist (\`build/cells/<cell>/<cell>_rc.spice\`).  Beside them, the kit's" \
  "  \`sky130_fd_sc_hd__dfxtp_1\` and \`__dfrtp_1\` from the kit's own Liberty where the kit ships the corner (interpolated here)." \
  "- Index per corner (\`char/index.tcl\`, kit cells at that corner): slews from kit clkbuf_16 driving one inv_1 to kit inv_1" \
  "  driving [set ::hamsffchar::slew_fanout] inv_1, loads from one to [set ::hamsffchar::fanout_max] kit inv_1 inputs, [set ::hamsffchar::table_points] points each, geometric." \
  "  max_transition and max_capacitance are the last index points." \
  "- One ngspice session per cell and corner in pipe mode, models loaded once; one copy of the cell per transient," \
  "  its sources' PWL points and load set with \`alter\`; Tcl reads the waveforms back and measures them (several copies in one" \
  "  transient cost more than as many transients: 7 copies 12x one, 49 copies 400x).  Options \`method=gear reltol=1e-4 abstol=1e-15" \
  "  vntol=1e-7 gmin=1e-15 trtol=1 klu gminsteps=0\`, and \`chgtol=1e-16\` below 1 V (the default charge tolerance is larger than a" \
  "  fF node's charge there); maximum time step [set ::hamsffchar::step_fraction] x the delay a transient measures." \
  "- Tables: 7x7 CLK->Q, RESET_B->Q, SET_B->Q (both edges: SET_B falling, and SET_B rising while RESET_B is low) delay," \
  "  transition and internal energy; 1-D internal energy of CLK, D, SET_B, RESET_B over their slew; leakage per state." \
  "- Constraints, 3x3 over related-pin slew x constrained-pin slew (slew index points [join $::hamsffchar::constraint_points {, }]): setup and" \
  "  hold of D, recovery and removal of SET_B/RESET_B, non_seq_setup/hold between SET_B and RESET_B; min_pulse_width of CLK" \
  "  (high, low) and of SET_B/RESET_B (low) over their slew.  Criterion: **[expr {round($::hamsffchar::pushout*100)}] % push-out** of the" \
  "  CLK->Q (or SET_B->Q) delay at the middle load, measured against a reference run of the same stimulus with the constrained" \
  "  pin far from the edge, and Q at the model's value; removal and non_seq_setup: Q within 10 % of VDD of its level." \
  "  Each search is bracketed to [expr {$::hamsffchar::resolution*100}] % of the cell's CLK->Q at the row's related-pin slew (bisection in a window" \
  "  predicted from the table points done before it, interpolation in 1/(delay - reference) near the end); the passing end is written." \
  "  The same cell and corner at half the time step gives the same constraints within that resolution (\`tests/check_char_step.tcl\`)." \
  "- Internal power (pJ): VPWR energy of the event less the leakage current of the window's quiet end; for the CLK->Q arc also less" \
  "  C_load*VDD^2 on a rising Q and less the CLK pin's own rise energy (counted on the CLK pin)." \
  "- Leakage: each state held [set ::hamsffchar::leak_hold] x the largest CLK->Q delay; the supply current of its last fifth, which must" \
  "  agree with the fifth before within 2 % (the earlier characteriser averaged 2-3 ns after each switch at 1.8 V, before" \
  "  the nand cells' internal nodes had settled: dfxtp_nand_1 14.3 nW there)." \
  "- RESET_B->Q is measured on Q's first crossing after RESET_B falls, with CLK quiet, so a later glitch cannot become the table value." \
  "- Numbers are printed with 4 significant digits." ""
P "## Corners and indices" ""
P "| corner | models, temp, VDD | slews (ns) | loads (pF) | measured on kit cells |" "|---|---|---|---|---|"
foreach {c v} $::hamsff::liberty_corners {
    set f build/char/index/$c.tcl
    if {![file exists $f]} { P "| $c | [join $v {, }] | not measured | | |"; continue }
    set ix [slurp $f]
    P "| $c | [lindex $v 0], [lindex $v 1] C, [lindex $v 2] V | [join [dict get $ix slews] {, }] | [join [dict get $ix loads] {, }] | [join [lmap {k x} [dict get $ix measured] {string cat $k " " $x}] {; }] |"
}
P "" "time_unit is 1ns at every corner; at 0.5 V values run to 10^4 ns." ""
foreach corner [dict keys $::hamsff::liberty_corners] {
    set ix [slurp build/char/index/$corner.tcl]
    set sl [dict get $ix slews]; set ld [dict get $ix loads]
    set m [expr {[llength $sl] / 2}]
    set slew [lindex $sl $m]; set load [lindex $ld $m]
    set cslew [lindex $sl [lindex $::hamsffchar::constraint_points 0]]
    P "## $corner" ""
    P "CLK->Q at CLK slew $slew ns and load $load pF; setup and hold at CLK slew $cslew ns and D slew $slew ns (larger of D rising/falling);" \
      "CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its" \
      "resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns)." ""
    P "| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |" \
      "|---|---|---|---|---|---|---|---|---|"
    foreach c [concat $cells $kitcells] {
        set dir [expr {$c in $kitcells ? "build/char_kit/$corner/$c" : "build/char/$corner/$c"}]
        if {$c in $kitcells} {
            # the kit's own Liberty where the kit ships this corner (kit cells are not characterised by make)
            set k [kit_values $corner $c $slew $load $cslew $slew]
            if {$k ne ""} {
                P "| $c | kit's own Liberty (interpolated) | [f [dict get $k clkq_rise]] | [f [dict get $k clkq_fall]] | [f [dict get $k setup]] | [f [dict get $k hold]] | [f [dict get $k clk_cap]] | [f [dict get $k leakage]] | |"
            } else {
                P "| $c | the kit ships no Liberty at $corner | | | | | | | |"
            }
            continue
        }
        if {[file exists $dir/$c.fail]} { P "| $c | does not work at this corner: [lindex [split [slurp $dir/$c.fail] \n] 0] | | | | | | | |"; continue }
        if {![file exists $dir/$c.data]} { P "| $c | not characterised | | | | | | | |"; continue }
        set d [slurp $dir/$c.data]
        P "| $c | this code | [dict get $d clkq_rise] | [dict get $d clkq_fall] | [dict get $d setup] | [dict get $d hold] | [f [expr {[dict get $d clk_cap] * 1000}]] | [dict get $d leakage] | [dict get $d widest_bracket_of_resolution] of [join [dict get $d resolution_by_slew] /] |"
        if {$c in $kitcells} {
            set k [kit_values $corner $c $slew $load $cslew $slew]
            if {$k ne ""} {
                P "| $c | kit's own Liberty (interpolated) | [f [dict get $k clkq_rise]] | [f [dict get $k clkq_fall]] | [f [dict get $k setup]] | [f [dict get $k hold]] | [f [dict get $k clk_cap]] | [f [dict get $k leakage]] |"
            }
        }
    }
    P ""
}
P "## Accuracy" ""
P "\`make test\` checks every committed file with an independent bench (\`tests/liberty_bench.tcl\`: its own deck and" \
  "measurement, OpenSTA's \`report_dcalc\` for the file): CLK->Q between index points within 3 % at tt_025C_1v80, tt_025C_0v50" \
  "and ss_n40C_0v50, and setup and hold of D at one point per cell and corner within the stated resolution (checks" \
  "\`liberty_acc_*\` of \`tests/check_liberty.tcl\`; their per-corner CPU time in \`build/logs/liberty_acc_times.txt\`)." ""
puts -nonewline $out
