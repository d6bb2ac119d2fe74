# Glitch check: while an asynchronous input holds Q, CLK and D toggle and
# Q must stay within 10 % of its rail the whole time -- the largest excursion over the whole
# hold window (ngspice `meas max/min`), not a sample per cycle.
#
# Every cell with a pin of role preset or clear (cells/<cell>/<cell>.definition.tcl), from
# its R+C extracted netlist, at every corner of hamsff::check_corners and every supply of
# hamsff::check_supplies (period from hamsff::check_period, as sim/funcsim.tcl).  One ngspice
# session per corner holds every netlist; the supplies are swept inside it.
#
# Timeline, in cycles of period P (CLK rises at 0.3P, falls at 0.8P, ramps P/100 as funcsim):
#   cycles 0-1   both async inputs inactive, the flip-flop clocks D
#   cycle 1      the preset pin is asserted at 0.6P (Q -> 1) ...
#   cycles 2-5   ... hold window: Q must stay above 90 % of VDD; D toggles at 0.1P of every
#                cycle, so the rising edges see D = 1 and D = 0 in turn
#   cycle 5      preset released at 0.6P
#   cycle 6      the clear pin asserted at 0.6P; cycles 7-10 hold window, Q below 10 % of VDD
#   cycle 10     clear released
# A hold window starts 0.4P after the assertion and ends at the release.  Largest time step
# P/100; ngspice's step control follows the edges, where a glitch starts.
# Planted faults, each must be caught (a glitch found at some corner and supply):
#   - tests/cases/glitch/hamsff__dfbbp_c2mos_1_unfixed.spice: the schematic of
#     hamsff__dfbbp_c2mos_1 before its glitch fix (Q rises to ~1.5 V on each rising CLK
#     while RESET_B holds Q low);
#   - the last set/reset cell's extracted netlist with a capacitor of glitch_fault_c from
#     CLK to Q added (a coupling glitch on every clock edge: a different mechanism).
# usage: tclsh tests/check_glitch.tcl CELL...   prints PASS/FAIL lines, exits 0/1
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top sim spice_common.tcl]
source [file join $top cells cells.tcl]

set glitch_fault_c 20f
set margin 0.1
set cells $argv
if {![llength $cells]} { set cells [hamsff::cell_names] }
set sr [lmap c $cells {expr {[llength [hamsff::pins_of $c preset clear]] ? $c : [continue]}}]
set dir [file join $top build tests glitch]
file mkdir $dir
set failed 0
proc report {ok name detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name $detail"
    if {!$ok} { incr ::failed }
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# the netlists: {tag cell file kind}
set nets {}
foreach c $sr {
    set f [file join $top build cells $c ${c}_rc.spice]
    if {![file exists $f]} { report 0 glitch_$c "no extracted netlist build/cells/$c/${c}_rc.spice"; continue }
    lappend nets [list [string map {hamsff__ ""} $c] $c $f cell]
    if {$c eq [lindex $sr end]} { lappend nets [list cfault_[string map {hamsff__ ""} $c] $c $f cfault] }
}
set unfixed_cell hamsff__dfbbp_c2mos_1
set unfixed [file join $top tests cases glitch ${unfixed_cell}_unfixed.spice]
if {$unfixed_cell in $cells} {
    if {[file exists $unfixed]} { lappend nets [list unfixed_dfbbp_c2mos_1 $unfixed_cell $unfixed unfixed] } else { report 0 glitch_fault_unfixed_$unfixed_cell "missing $unfixed" }
}
if {![llength $nets]} { puts "PASS glitch_none no_set/reset_cells_among_[llength $cells]"; exit 0 }

set cyc 12
set windows {}   ;# {pin level from-cycle to-cycle}
proc ev {c frac} { return "{[expr {$c + $frac}]*per}" }
# ---- one deck per corner ---------------------------------------------------------------------
proc deck {corner} {
    global nets dir cyc glitch_fault_c
    set d [file join $dir $corner]
    spice_rundir $d
    set h [open [file join $d glitch.sp] w]
    puts $h "* glitch check, corner $corner\n.param vdd=1.8 per=10n"
    spice_models $h $corner
    puts $h ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15"
    puts $h "VPWR vpwr 0 {vdd}"
    puts $h "VCLK clk 0 PULSE(0 {vdd} {0.295*per} {per/100} {per/100} {0.49*per} {per})"
    # D toggles at 0.1P of every cycle
    puts $h "VD d 0 PULSE(0 {vdd} {0.095*per} {per/100} {per/100} {0.99*per} {2*per})"
    set meas {}
    foreach n $nets {
        lassign $n tag cell file kind
        set preset [lindex [hamsff::pins_of $cell preset] 0]
        set clear [lindex [hamsff::pins_of $cell clear] 0]
        set extra [expr {$kind eq "cfault" ? "Cglitchfault CLK Q $glitch_fault_c" : ""}]
        set ports [spice_renamed_subckt $cell $file ${cell}__$tag [file join $d $tag.spice] $extra]
        puts $h ".include [file join $d $tag.spice]"
        set conn {}
        foreach p $ports {
            set P [string toupper $p]
            if {$P in {VGND VNB}} { lappend conn 0 } elseif {$P in {VPWR VPB}} { lappend conn vpwr } \
            elseif {$p eq $preset} { lappend conn pre_$tag } elseif {$p eq $clear} { lappend conn clr_$tag } \
            elseif {$p in [hamsff::pins_of $cell clock]} { lappend conn clk } elseif {$p in [hamsff::pins_of $cell data]} { lappend conn d } \
            else { lappend conn [string tolower ${p}_$tag] }
        }
        puts $h "X$tag [join $conn] ${cell}__$tag"
        foreach q [hamsff::pins_of $cell output] { puts $h "Cload_$tag [string tolower ${q}_$tag] 0 2f" }
        # async sources: preset asserted over cycles 1.6..5.6, clear over 6.6..10.6
        foreach {pin node a b} [list $preset pre_$tag 1 5 $clear clr_$tag 6 10] {
            set off [hamsff::inactive_level $cell $pin]
            set on [expr {1 - $off}]
            puts $h "V$node $node 0 PWL(0 {$off*vdd} [ev $a 0.595] {$off*vdd} [ev $a 0.605] {$on*vdd} [ev $b 0.595] {$on*vdd} [ev $b 0.605] {$off*vdd})"
        }
        # what the held Q must be: preset -> 1, clear -> 0 (the cell's function; Q_N the opposite)
        foreach q [hamsff::pins_of $cell output] {
            set inv [expr {[string match -nocase *_N $q] ? 1 : 0}]
            lappend meas [list $tag $q $preset [expr {1 ^ $inv}] 2 5] [list $tag $q $clear [expr {0 ^ $inv}] 7 10]
        }
    }
    puts $h ".control"
    foreach {vdd per} [dict filter $::hamsff::check_period script {v p} {expr {$v in $::hamsff::check_supplies}}] {
        puts $h "alterparam vdd=$vdd\nalterparam per=${per}n\nreset"
        puts $h "tran [expr {$per / 100.0}]n [expr {$cyc * $per}]n"
        foreach m $meas {
            lassign $m tag q pin level a b
            set node [string tolower ${q}_$tag]
            # window: 0.4P after the assertion (at a-1+0.6) to the release (at b+0.6)
            set from [expr {$a * $per}]n; set to [expr {($b + 0.595) * $per}]n
            set fn [expr {$level ? "min" : "max"}]
            puts $h "meas tran x $fn v($node) from=$from to=$to"
            puts $h "echo glitch $vdd $tag $q $pin $level \$&x"
        }
    }
    puts $h ".endc\n.end"
    close $h
    return $d
}

# ---- run: a session per check corner -----------------------------------------------------------
set res {}
foreach corner $::hamsff::check_corners {
    set d [deck $corner]
    set t0 [clock milliseconds]
    catch {exec sh -c "cd '$d' && ngspice -b glitch.sp > glitch.log 2> glitch.err"}
    lappend times "$corner [expr {([clock milliseconds] - $t0) / 1000.0}]s"
    foreach line [split [slurp [file join $d glitch.log]] \n] {
        if {[regexp {^glitch (\S+) (\S+) (\S+) (\S+) ([01]) (\S+)\s*$} $line -> vdd tag q pin level x]} {
            dict set res $tag "$corner ${vdd}V $pin" [list $q $level $x]
        }
    }
}

# ---- verdicts ------------------------------------------------------------------------------------
foreach n $nets {
    lassign $n tag cell file kind
    set bad {}; set missing {}; set seen 0; set worst ""
    foreach corner $::hamsff::check_corners {
        foreach vdd $::hamsff::check_supplies {
            foreach pin [hamsff::pins_of $cell preset clear] {
                set k "$corner ${vdd}V $pin"
                if {![dict exists $res $tag $k]} { lappend missing "$k: no result"; continue }
                incr seen
                lassign [dict get $res $tag $k] q level x
                if {![string is double -strict $x]} { lappend missing "$k: no result"; continue }
                set ok [expr {$level ? $x >= (1 - $::margin) * $vdd : $x <= $::margin * $vdd}]
                set txt "$k held $q=$level: [expr {$level ? "min" : "max"}] [format %.3f $x] V"
                if {!$ok} { lappend bad $txt } elseif {$worst eq ""} { set worst $txt }
            }
        }
    }
    # a fault is caught only by a measured excursion; a missing result catches nothing
    set name [string map {" " _} [join [concat $bad $missing] "; "]]
    set caught [string map {" " _} [join $bad "; "]]
    switch $kind {
        cell { report [expr {![llength $bad] && ![llength $missing]}] glitch_$cell [expr {[llength $bad] || [llength $missing] ? "glitch:_$name" : "Q_within_10%_of_its_rail_at_${seen}_holds_([string map {" " _} $worst])"}] }
        cfault { report [expr {[llength $bad] > 0}] glitch_fault_clk_q_${glitch_fault_c}_$cell [expr {[llength $bad] ? "caught:_$caught" : "not_caught_$name"}] }
        unfixed { report [expr {[llength $bad] > 0}] glitch_fault_unfixed_$cell [expr {[llength $bad] ? "caught:_$caught" : "not_caught_$name"}] }
    }
}
puts "# sessions: [join $times {, }]"
exit [expr {$failed ? 1 : 0}]
