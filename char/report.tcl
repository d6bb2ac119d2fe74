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
  "\`lib/hamsff__<corner>.lib\`, one per corner of \`hamsff::liberty_corners\` in \`tech/hamsff_tech.tcl\`." ""
P "## Method" ""
P "- Netlists: each cell's Magic-extracted R+C netlist (\`build/cells/<cell>/<cell>_rc.spice\`); the kit cells" \
  "  \`sky130_fd_sc_hd__dfxtp_1\` and \`__dfrtp_1\` from the kit's \`libs.ref/sky130_fd_sc_hd/spice\` netlist, by the same code." \
  "- One ngspice session per cell and corner (\`char/char.tcl\`): PWL sources whose corners are \`.param\`s, set with" \
  "  \`alterparam\` + \`reset\` per transient; searches bisect inside the \`.control\` script. Options" \
  "  \`method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15\`, maximum time step T/200 (T/100 inside the searches), one OpenMP thread." \
  "- Thresholds: delays 50 % of VDD, transitions 20-80 %; input ramps are linear with the stated 20-80 % time." \
  "- Setup, hold, recovery and CLK min_pulse_width: bisection ([set ::hamsffchar::bisect_steps] steps) on a" \
  "  **[expr {round($::hamsffchar::pushout*100)}] % CLK->Q push-out** criterion at the middle load: the delay may grow by at most" \
  "  [expr {round($::hamsffchar::pushout*100)}] % over its value with the data far from the edge, and Q must end at the model's value." \
  "  Removal: Q must not cross 50 % after the release.  Constraint tables are indexed by the clock slew; the data" \
  "  (or async) pin has the middle slew.  Window -(d+W)..2(d+W) with d the CLK->Q delay at that clock slew and W the two" \
  "  input ramps (0-100 %), so the resolution is 3(d+W)/2^[set ::hamsffchar::bisect_steps] (about 5 % of d+W); values are grid points." \
  "- Internal power (pJ): VPWR energy at the edge less leakage over the window; for the CLK->Q arc also less C_load*VDD^2" \
  "  for a rising Q and less the energy of a CLK rise that leaves Q alone (which is the CLK pin's rise_power)." \
  "- Leakage: VPWR current averaged in each state of (CLK, D, SET_B, RESET_B, Q) reached by a clocked sequence." \
  "- Set/reset cells: the ff group has clear \"RESET_B'\" and preset \"SET_B'\"; clear_preset_var1/2 give Q with both low as the" \
  "  cell's Verilog model does (char/char.tcl asks the model through iverilog; the leakage states check the netlist agrees)." \
  "  Arcs: CLK->Q, RESET_B->Q (clear), SET_B->Q (preset), recovery/removal of each against CLK.  Not modelled: Q falling when" \
  "  SET_B is released while RESET_B is still low." \
  "- Kit cells: their netlist in libs.ref has devices only, no wiring parasitics, while the hamsff netlists are Magic R+C" \
  "  extractions; the kit's own Liberty (shown where the kit ships the corner) was not made by this code (its method is not stated here)." \
  "  The kit ships no Liberty below 1.28 V, so the 0.5 V rows have only this code's figures." \
  "- Determinism: a second session of hamsff__dfbbp_nand_1 at ss_025C_0v50 (and earlier of hamsff__dfbbp_tg_1 at tt_025C_0v50), run while the batch ran, gave byte-identical cell groups" \
  "  (checked by hand; \`make test\` compares a fresh characterisation with the committed files line by line)." \
  "- Numbers are printed with 4 significant digits; ngspice's own output has 6." ""
P "## Corners and indices" ""
P "| corner | models, temp, VDD | T (ns) | slews (ns) | loads (pF) | default_max_transition (ns) |" "|---|---|---|---|---|---|"
foreach {c v} $::hamsff::liberty_corners {
    set s [dict get $::hamsffchar::corner_settings $c]
    P "| $c | [lindex $v 0], [lindex $v 1] C, [lindex $v 2] V | [dict get $s T] | [join [dict get $s slews] {, }] | [join [dict get $s loads] {, }] | [dict get $s maxtran] |"
}
P "" "time_unit is 1ns at every corner (the largest unit Liberty defines); at 0.5 V values run to 10^4 ns." ""
set total 0.0; set n 0; set own 0.0; set owncpu 0.0; set nown 0; set times {}
foreach corner [dict keys $::hamsff::liberty_corners] {
    set s [dict get $::hamsffchar::corner_settings $corner]
    set slew [lindex [dict get $s slews] 1]; set load [lindex [dict get $s loads] 1]
    set cslew [lindex [dict get $s slews] [lindex $::hamsffchar::constraint_points 0]]
    P "## $corner" ""
    P "CLK->Q at CLK slew $slew ns and load $load pF; setup and hold at CLK slew $cslew ns and D slew $slew ns (larger of D rising/falling);" \
      "CLK capacitance is the mean of rise and fall; leakage is the mean over states." ""
    P "| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) |" \
      "|---|---|---|---|---|---|---|---|"
    foreach c [concat $cells $kitcells] {
        set dir [expr {$c in $kitcells ? "build/char_kit/$corner" : "build/char/$corner"}]
        if {![file exists $dir/$c.data]} { P "| $c | not characterised | | | | | | |"; continue }
        set d [slurp $dir/$c.data]
        set total [expr {$total + [dict get $d seconds]}]; incr n
        if {$c ni $kitcells} { set own [expr {$own + [dict get $d seconds]}]; set owncpu [expr {$owncpu + [dict get $d cpu_seconds]}]; incr nown }
        P "| $c | this code | [dict get $d clkq_rise] | [dict get $d clkq_fall] | [dict get $d setup] | [dict get $d hold] | [f [expr {[dict get $d clk_cap] * 1000}]] | [dict get $d leakage] |"
        lappend times [format "%s %s session %.0f s wall, %.0f s CPU" $corner $c [dict get $d seconds] [dict get $d cpu_seconds]]
        if {$c in $kitcells} {
            set k [kit_values $corner $c $slew $load $cslew $slew]
            if {$k ne ""} {
                P "| $c | kit's own Liberty (interpolated) | [f [dict get $k clkq_rise]] | [f [dict get $k clkq_fall]] | [f [dict get $k setup]] | [f [dict get $k hold]] | [f [dict get $k clk_cap]] | [f [dict get $k leakage]] |"
            }
        }
    }
    P ""
}
# Session times change from run to run: they go to a log, not into the committed report.
file mkdir build/logs
set tf [open build/logs/liberty_times.txt w]
puts $tf [join $times \n]
puts $tf [format "hamsff cells: %.0f s session wall, %.0f s ngspice CPU over %d runs; all runs %.0f s wall over %d" $own $owncpu $nown $total $n]
close $tf
P "## Time" ""
P "Each cell/corner run's session wall and CPU time is in \`build/logs/liberty_times.txt\` (times change" \
  "from run to run, so they stay out of this report); \`make liberty-build\` runs CHAR_JOBS sessions at a time" \
  "(by default as many as the cores the run may use).  The kit cells are characterised by \`make liberty\` only, not by \`make test\`." ""
puts -nonewline $out
