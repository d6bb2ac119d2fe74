# Liberty checks.  usage: tclsh tests/check_liberty.tcl CELL...
# Run from anywhere after `make views` (make test does it); that the committed files are
# what the characteriser makes today is tests/check_lib_content.tcl's.  Loads every file in OpenSTA,
# times a two-flop path, maps flip-flops with yosys, reads every file with Yosys and a Tcl
# Liberty reader (tests/liberty_reader.tcl; tables grow with the load), re-simulates one
# CLK->Q arc per cell with a bench of its own, and checks every file against the independent
# accuracy bench tests/liberty_bench.tcl (CLK->Q off the index grid at three corners,
# setup and hold of D at every corner, planted faults).  One line per check: PASS|FAIL name detail.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source char/corners.tcl
source sim/spice_common.tcl
set cells $argv
set corners [dict keys $::hamsff::liberty_corners]
set kitlib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set kitspice $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set W build/tests/liberty
file mkdir $W
set failed 0
proc record {name ok detail} {
    if {!$ok} { incr ::failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name [string map {\n " "} $detail]"
    flush stdout
}
# A result a row of docs/not-yet-met.md may excuse, within its bound (scripts/not_yet_met.tcl).
source scripts/not_yet_met.tcl
nym::begin check_liberty
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run {args} { set rc [catch {exec {*}$args 2>@1} out]; return [list $rc $out] }
set plain [lmap c $cells {expr {[regexp {SET_B|RESET_B} [slurp cells/$c/$c.v]] ? [continue] : $c}}]
set sr    [lmap c $cells {expr {$c in $plain ? [continue] : $c}}]

# Cells a Liberty file leaves out because they do not work at its corner (char.tcl wrote a
# .fail; write_lib.tcl names them in the header).  Each is a miss (every cell at every
# low-voltage corner), measured by the cell's stated lowest supply; the other checks skip it.  A file that
# holds only the cells whose stated lowest supply reaches its VDD (the 0.40 V corners)
# leaves the others out by rule: they are skipped too, and need no row.
source scripts/stated_supply.tcl
proc not_characterised {libtext} {
    if {[regexp {Not characterised here \(the cell does not work at this corner\): ([^\n]*)\.} $libtext -> l]} { return [split [string map {" " ""} $l] ,] }
    return {}
}
proc excused {libtext} {
    set out [not_characterised $libtext]
    if {[regexp {Holds only the cells whose stated lowest supply \([^)]*\) is at or below ([0-9.]+) V} $libtext -> vdd]} {
        foreach c $::cells {
            set st [stated::supply $c]
            if {($st eq "" || $st > $vdd + 1e-9) && $c ni $out} { lappend out $c }
        }
    }
    return $out
}
foreach corner $corners {
    if {![file exists lib/hamsff__$corner.lib]} continue
    foreach c [not_characterised [slurp lib/hamsff__$corner.lib]] {
        set st [stated::supply $c]
        nym::record liberty_left_out_${c}_$corner 0 "$c is not in lib/hamsff__$corner.lib (does not work there, see reports/liberty.md); stated lowest supply [expr {$st eq "" ? "none" : "$st V"}]" \
            [list stated_supply_v [expr {$st eq "" ? "none" : $st}]]
    }
}

# ---- 2. OpenSTA: read_liberty clean, arcs present ------------------------------------------
foreach corner $corners {
    set lib lib/hamsff__$corner.lib
    set s "read_liberty $lib\n"
    set here [lmap c $cells {expr {$c in [excused [slurp $lib]] ? [continue] : $c}}]
    foreach c $here { append s "puts \"@@CELL $c\"\nreport_lib_cell hamsff__$corner/$c\n" }
    append s "exit\n"
    spit $W/read_$corner.tcl $s
    lassign [run sta -no_init -no_splash -exit $W/read_$corner.tcl] rc out
    set msgs [regexp -all -inline -line {^.*(?:Warning|Error|error|warning).*$} $out]
    record liberty_sta_read_$corner [expr {$rc == 0 && ![llength $msgs]}] [expr {[llength $msgs] ? [lindex $msgs 0] : "no warnings, no errors"}]
    set bad {}
    foreach c $here {
        if {![regexp "@@CELL $c\n(.*?)(?:@@CELL|\$)" $out -> rep]} { lappend bad "$c:no-report"; continue }
        foreach want {"Reg Clk to Q" setup hold width} { if {[string first $want $rep] < 0} { lappend bad "$c:no-$want" } }
        if {$c in $sr} { foreach want {recovery removal} { if {[string first $want $rep] < 0} { lappend bad "$c:no-$want" } } }
    }
    record liberty_sta_arcs_$corner [expr {![llength $bad]}] [expr {[llength $bad] ? $bad : "CLK->Q, setup, hold, width[expr {[llength $sr] ? ", recovery, removal" : ""}] for [llength $here] cells"}]
}

# ---- 2a. accuracy against an independent bench (tests/liberty_bench.tcl) ----
# (before the sections that read the characteriser's settings: an error there cannot hide it)
# Every committed file: setup and hold of D of every cell it holds; at the
# 1.8 V, the 0.5 V and the cold low-voltage corners also CLK->Q off the index grid
# (a missing file there fails).  Planted faults in copies (accb::auto_faults):
# a CLK->Q delay halved between index points, every setup written as 0, a hold made
# optimistic by 3 resolutions; each must be caught by the check that owns it, by name.
source tests/liberty_bench.tcl
set acc_clkq {tt_025C_1v80 tt_025C_0v50 ss_n40C_0v50}
set acc_libs [lmap c $corners {expr {[file exists lib/hamsff__$c.lib] ? "lib/hamsff__$c.lib" : [continue]}}]
foreach c $acc_clkq {
    if {![file exists lib/hamsff__$c.lib]} { record liberty_acc_clkq_corner_$c 0 "no lib/hamsff__$c.lib: the specification asks for CLK->Q accuracy of every cell at $c" }
}
set acc_facts {}
foreach l $acc_libs { if {![catch {accb::lib_facts $l} f]} { lappend acc_facts $f } }
set acc_jobs [expr {[info exists env(HAMSFF_JOBS)] ? $env(HAMSFF_JOBS) : [exec nproc]}]
lassign [accb::run $acc_libs $acc_clkq [accb::auto_faults $acc_facts $acc_clkq] $acc_jobs $W/acc] acc_recs acc_cpu
# A cell and corner whose setup, hold or CLK->Q the bench finds outside its bound is a figure
# not yet met: it passes only as a row of docs/not-yet-met.md that names the result and whose
# bound holds for what was measured (scripts/not_yet_met.tcl):
#   setup, hold: `optimistic 1` when the test at the file's value + res failed (never
#     excused); pessimistic when the flop still captured at value - res: then a bound run
#     tries value - B res, B the row's `pessimistic_res <=`, giving pessimistic_res 1..B
#     (it fails there) or B..inf (it still captures); `unmeasured WHY` when no verdict came.
#   CLK->Q: clkq_err_pct, the largest error of the four values; `optimistic 1` when a file
#     value lies below the bench's by more than the tolerance.
# Planted faults are never excused.
proc acc_measured {wrong detail {bound {}}} {
    if {[llength [lsearch -all -glob $wrong *:optimistic]] || [llength [lsearch -all -glob $wrong *+]]} { return {optimistic 1} }
    if {[llength [lsearch -all -glob $wrong *:pessimistic]]} {
        set e [lmap m [regexp -all -inline {\(([+-][0-9.]+) %\)} $detail] {expr {[string match (* $m] ? [continue] : abs($m)}}]
        return [list optimistic 0 clkq_err_pct [format %.2f [tcl::mathfunc::max {*}$e]]]
    }
    if {[llength [lsearch -all -glob $wrong *-]]} {
        if {![llength $bound]} { return {optimistic 0 pessimistic_res 1..inf} }
        lassign $bound b ok bwrong
        if {$ok} { return [list optimistic 0 pessimistic_res 1..$b] }
        if {[llength [lsearch -all -glob $bwrong *+]]} { return {optimistic 1} }
        return [list optimistic 0 pessimistic_res $b..inf]
    }
    if {[string match "*no reference CLK->Q*" $detail]} { return {unmeasured no_reference_clkq} }
    if {[string match "*NOT MEASURED*" $detail]} { return {unmeasured test_not_measured} }
    return {unmeasured could_not_measure}
}
# The B of the row naming a result (its `pessimistic_res <=` clause), "" when none.
proc row_multiple {name} {
    foreach r [nym::rows] {
        if {"check_liberty: $name" ni [dict get $r names]} continue
        foreach c [dict get $r clauses] { if {[lindex $c 0] eq "pessimistic_res" && [lindex $c 1] in {<= <}} { return [lindex $c 2] } }
    }
    return ""
}
# The bound run: every pessimistic miss a row names, at the row's multiple, in one pass.
set select {}
foreach r $acc_recs {
    lassign $r name ok detail wrong
    if {$ok || ![regexp {^liberty_acc_(setup|hold)_(hamsff__\w+?_\d)_(\w+)$} $name -> kind cell corner]} continue
    if {![llength [lsearch -all -glob $wrong *-]] || [llength [lsearch -all -glob $wrong *+]]} continue
    set b [row_multiple $name]
    if {$b ne "" && [string is double -strict $b]} { dict set select $corner $cell $kind $b }
}
set bound_recs {}
if {[dict size $select]} {
    set blibs [lmap c [dict keys $select] {expr {"lib/hamsff__$c.lib" in $acc_libs ? "lib/hamsff__$c.lib" : [continue]}}]
    lassign [accb::run $blibs {} {} $acc_jobs $W/acc_bound liberty_acc $select] brecs bcpu
    foreach r $brecs {
        lassign $r name ok detail wrong
        if {[regexp {^liberty_acc_(setup|hold)_(hamsff__\w+?_\d)_(\w+)$} $name -> kind cell corner] && [dict exists $select $corner $cell $kind]} {
            dict set bound_recs $name [list [dict get $select $corner $cell $kind] $ok $wrong]
        }
    }
    dict for {c s} $bcpu { dict set acc_cpu $c [expr {([dict exists $acc_cpu $c] ? [dict get $acc_cpu $c] : 0) + $s}] }
}
foreach r $acc_recs {
    lassign $r name ok detail wrong
    if {[regexp {^liberty_acc_(setup|hold|clkq)_(hamsff__\w+?_\d)_(\w+)$} $name]} {
        set b [expr {[dict exists $bound_recs $name] ? [dict get $bound_recs $name] : {}}]
        if {[llength $b]} { append detail " \[bound run at - [lindex $b 0] res: [expr {[lindex $b 1] ? "fails there" : "still captures"}]\]" }
        if {![nym::record $name $ok $detail [expr {$ok ? {} : [acc_measured $wrong $detail $b]}]]} { incr failed }
    } else {
        record $name $ok $detail
    }
}
# planted: an optimistic miss (the bench's own planted hold fault, as measured) with a row
# that names it and a wide bound: never excused
set fr [lsearch -inline -glob -index 0 $acc_recs liberty_acc_fault_hold_optimistic_*]
if {$fr eq "" || ![regexp {caught by (liberty_acc_hold_\S+?)(,|$| )} [lindex $fr 2] -> hname]} {
    record nym_planted_optimistic_listed_not_excused 0 "no planted hold_optimistic result of the bench to judge"
} else {
    set m [acc_measured [lindex $fr 3] [lindex $fr 2]]
    set rows [concat [nym::rows] [list [dict create figure "planted optimistic hold" names [list "check_liberty: $hname"] clauses {{pessimistic_res <= 100}}]]]
    set v [nym::planted_verdict $hname 0 $m $rows]
    record nym_planted_optimistic_listed_not_excused [expr {!$v}] "$hname from the planted copy (measured [nym::measured_text $m]) with a row naming it, bound pessimistic_res <= 100: [expr {$v ? "EXCUSED" : "fails"}]"
}
# CPU time per corner (ngspice + OpenSTA), also in the setup lines' details
file mkdir build/logs
set h [open build/logs/liberty_acc_times.txt w]
set tot 0
dict for {c s} $acc_cpu { puts $h [format "%-14s %6.1f s" $c $s]; set tot [expr {$tot + $s}] }
puts $h [format "total          %6.1f s CPU (ngspice + OpenSTA), %d files" $tot [dict size $acc_cpu]]
close $h
puts [string trim [slurp build/logs/liberty_acc_times.txt]]

# ---- 3. a two-flop path through a kit inverter: finite slack at every corner -------------------
# The kit ships no Liberty below 1.28 V: at such corners its inv_1 is characterised
# here (A->Y, same slews/loads as our tables) by char/char_inv.tcl into build/.
foreach corner $corners {
    # the first plain flip-flop the file holds (a 0.40 V file holds only some)
    set here [lmap c [concat $plain $cells] {expr {[file exists lib/hamsff__$corner.lib] && $c ni [excused [slurp lib/hamsff__$corner.lib]] ? $c : [continue]}}]
    set flop [lindex $here 0]
    spit $W/path.v [string map [list FLOP $flop] [slurp tests/cases/liberty_path.v]]
    set inv $kitlib/sky130_fd_sc_hd__$corner.lib
    if {![file exists $inv]} {
        set inv $W/inv_$corner.lib
        lassign [run tclsh char/char_inv.tcl $corner $W/inv_$corner $inv build/char/index/$corner.tcl] rc out
        if {$rc} { record liberty_path_$corner 0 "inverter characterisation failed: [lindex [split $out \n] end]"; continue }
    }
    set ix [slurp build/char/index/$corner.tcl]
    set per [expr {40.0 * [lindex [dict get $ix slews] end]}]
    spit $W/path_$corner.tcl "read_liberty lib/hamsff__$corner.lib
read_liberty $inv
read_verilog $W/path.v
link_design liberty_path
create_clock -name clk -period $per \[get_ports clk\]
set_input_delay 0 -clock clk \[get_ports d\]
set_output_delay 0 -clock clk \[get_ports q\]
set_input_transition [lindex [dict get $ix slews] 3] \[all_inputs\]
report_checks -from f1/CLK -to f2/D -path_delay max -format full
report_checks -from f1/CLK -to f2/D -path_delay min -format full
exit
"
    lassign [run sta -no_init -no_splash -exit $W/path_$corner.tcl] rc out
    spit $W/path_$corner.log $out
    set sl [regexp -all -inline {(-?[0-9.]+(?:e[-+]?\d+)?)\s+slack} $out]
    set vals [lmap {- v} $sl {set v}]
    set ok [expr {$rc == 0 && [llength $vals] == 2 && ![regexp -line {^.*(Warning|Error).*$} $out]}]
    foreach v $vals { if {![string is double -strict $v]} { set ok 0 } }
    record liberty_path_$corner $ok "$flop -> inv_1 -> $flop, period $per ns: setup slack [lindex $vals 0], hold slack [lindex $vals 1]"
}

# ---- 4. yosys dfflibmap maps plain (and, once the library has them, set/reset) flip-flops ----
set lib lib/hamsff__[lindex $corners 0].lib
set tops [list liberty_map_plain $plain]
if {[llength $sr]} { lappend tops liberty_map_sr $sr }
foreach {tp want} $tops {
    lassign [run yosys -p "read_verilog tests/cases/liberty_map.v; synth -flatten -top $tp; dfflibmap -liberty $lib; opt_clean; stat"] rc out
    spit $W/yosys_$tp.log $out
    # the cells of the final stat
    set st [string range $out [string last "Printing statistics" $out] end]
    set used [lsort -unique [regexp -all -inline {hamsff__\w+} $st]]
    set left [lsort -unique [regexp -all -inline {\$_\w*DFF\w*} $st]]
    set hit [lmap c $used {expr {$c in $want ? $c : [continue]}}]
    record liberty_yosys_$tp [expr {$rc == 0 && ![llength $left] && [llength $hit]}] \
        "mapped onto: [expr {[llength $used] ? $used : "nothing"}]; flip-flops left unmapped: [expr {[llength $left] ? $left : "none"}]"
}
# ---- 4a. Yosys reads every file (read_liberty -lib) with no warning ------------------------------
foreach corner $corners {
    lassign [run yosys -p "read_liberty -lib lib/hamsff__$corner.lib"] rc out
    set w [regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $out]
    record liberty_yosys_read_$corner [expr {$rc == 0 && ![llength $w]}] [expr {[llength $w] ? [lindex $w 0] : "read_liberty -lib: no warnings"}]
}
# ---- 4b. the Tcl Liberty reader reads every file; tables grow with the load ---------------
# The delay of every output arc must not fall as the load grows (a bigger load cannot make
# an edge later at the input arrive earlier at the output), and every transition at the
# heaviest load must exceed the one at the lightest.  (Between neighbouring loads a
# transition may dip where a slow input ramp shapes the output edge: dfbbp_nand_1 at 0.5 V,
# CLK slew 5550 ns, 326 -> 323 ns; that is the cell, not the table.)  Planted: a copy with
# two load points of one delay table swapped.
proc monotonic_bad {L} {
    set bad {}
    foreach c [libr::lib_find $L cell] { foreach p [libr::lib_find $c pin] { foreach t [libr::lib_find $p timing] {
        foreach k {cell_rise cell_fall rise_transition fall_transition} { foreach g [libr::lib_find $t $k] {
            lassign [libr::lib_table $g] i1 i2 rows
            set ri 0
            foreach r $rows {
                set pairs [expr {[string match *transition $k] ? [list 0 [expr {[llength $r] - 1}]] : {}}]
                if {![llength $pairs]} { for {set j 1} {$j < [llength $r]} {incr j} { lappend pairs [expr {$j-1}] $j } }
                foreach {j0 j} $pairs {
                    set a [lindex $r $j0]; set b [lindex $r $j]
                    if {$b < $a} { lappend bad [list [lindex [dict get $c args] 0] "[libr::lib_attr $t related_pin]->[lindex [dict get $p args] 0] $k slew [lindex $i1 $ri] load [lindex $i2 $j]" [expr {100.0 * ($a - $b) / abs($a)}]] }
                }
                incr ri
            }
        }}
    }}}
    return $bad
}
foreach corner $corners {
    set lib lib/hamsff__$corner.lib
    if {[catch {libr::lib_parse [slurp $lib]} L]} { record liberty_reader_$corner 0 "$lib: $L"; continue }
    set nc [llength [libr::lib_find $L cell]]
    set nx [llength [excused [slurp $lib]]]
    record liberty_reader_$corner [expr {$nc + $nx == [llength $cells]}] "$lib read: $nc cells[expr {$nx ? ", $nx left out (see above)" : ""}]"
    set bad [monotonic_bad $L]
    # per cell: a table that falls with the load is a figure not yet met, measured by the
    # number of places and the largest fall (% of the value before it)
    foreach cg [libr::lib_find $L cell] {
        set c [lindex [dict get $cg args] 0]
        set mine [lsearch -all -inline -index 0 $bad $c]
        if {![llength $mine]} { record liberty_monotonic_${c}_$corner 1 "every delay and transition table grows with the load"; continue }
        set worst [lindex [lsort -real -decreasing -index 2 $mine] 0]
        if {![nym::record liberty_monotonic_${c}_$corner 0 [format "falls with load in %d places, the largest %s by %.2f %%" [llength $mine] [lindex $worst 1] [lindex $worst 2]] \
            [list falls [llength $mine] largest_fall_pct [format %.3f [lindex $worst 2]]]]} { incr failed }
    }
}
set t [slurp lib/hamsff__[lindex $corners 0].lib]
set i [string first "cell_rise (" $t]
set j [string first "values(\"" $t $i]
regexp -start $j -indices {values\("([^"]*)"} $t -> m
set r [split [string range $t {*}$m] ,]
set r2 [lreplace $r 1 2 [lindex $r 2] [lindex $r 1]]
spit $W/fault_monotonic.lib [string replace $t {*}$m [join $r2 ,]]
set bad [monotonic_bad [libr::lib_parse [slurp $W/fault_monotonic.lib]]]
record liberty_fault_nonmonotonic [expr {[llength $bad] > 0}] "first cell_rise row with two load points swapped in a copy: [expr {[llength $bad] ? "caught ([join [lindex $bad 0]])" : "MISSED"}]"
# planted: a truncated copy must not read
spit $W/fault_truncated.lib [string range $t 0 [expr {[string length $t] / 2}]]
record liberty_fault_reader_truncated [catch {libr::lib_parse [slurp $W/fault_truncated.lib]}] "a copy cut in half: [expr {[catch {libr::lib_parse [slurp $W/fault_truncated.lib]} e] ? "rejected ($e)" : "READ without error"}]"

# ---- 5. one CLK->Q arc per cell re-simulated by an independent bench -----------------------------
# Own deck: PULSE clock, D set long before the second edge, all cells in one session;
# measured with trig/targ from the clock's 50 % to Q's 50 %.  Compared with the
# committed table's cell_rise at the middle slew and load (an index point: no interpolation).
proc table_mid {libtext cell kind} {
    set i [string first "cell (\"$cell\")" $libtext]
    if {$i < 0} { return "" }
    set e [string first "\n    cell (" $libtext [expr {$i + 10}]]
    set body [string range $libtext $i [expr {$e < 0 ? "end" : $e}]]
    if {![regexp {timing_type : "rising_edge";(.*)} $body -> rest]} { return "" }
    if {![regexp "$kind \\(\"\[^\"\]*\"\\) \\x7b\\s*index_1\\(\"(\[^\"\]*)\"\\);\\s*index_2\\(\"(\[^\"\]*)\"\\);\\s*values\\((\[^;\]*)\\);" $rest -> i1 i2 vals]} { return "" }
    set i1 [split [string map {" " ""} $i1] ,]; set i2 [split [string map {" " ""} $i2] ,]
    set nums [regexp -all -inline {[-0-9.eE+]+} [string map {\\ " " \" " " , " "} $vals]]
    set m1 [expr {[llength $i1] / 2}]; set m2 [expr {[llength $i2] / 2}]
    return [list [lindex $i1 $m1] [lindex $i2 $m2] [lindex $nums [expr {$m1 * [llength $i2] + $m2}]]]
}
proc arc_bench {corner cells} {
    global W kitspice
    lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
    set libtext [slurp lib/hamsff__$corner.lib]
    set P [expr {20.0 * [lindex [dict get [slurp build/char/index/$corner.tcl] slews] end]}]
    set dir $W/arc_$corner; file mkdir $dir
    spice_rundir $dir
    set d "* independent CLK->Q bench, $corner\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $tempc\n"
    append d ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15\nVDD vdd 0 $vdd\n"
    set slew ""
    foreach c $cells {
        lassign [table_mid $libtext $c cell_rise] slew load val
        if {$slew eq ""} { return [list $c "no cell_rise table"] }
        append d ".include [file normalize build/cells/$c/${c}_rc.spice]\n"
        set f [open build/cells/$c/${c}_rc.spice]; regexp -line "^\\.subckt $c (.*)$" [read $f] -> pins; close $f
        set conn [lmap p $pins {expr {$p in {VGND VNB} ? 0 : $p in {VPWR VPB SET_B RESET_B} ? "vdd" : $p eq "Q" ? "q_$c" : [string tolower $p]}}]
        append d "X$c $conn $c\nC$c q_$c 0 ${load}p\n"
        dict set ::expect $corner $c $val
    }
    # 20-80 % slew -> 0-100 % ramp; first rising edge's 50 % point at P/2, D rises at P.
    set tr [expr {$slew / 0.6}]
    append d "VCLK clk 0 PULSE(0 $vdd [expr {$P/2 - $tr/2}]n ${tr}n ${tr}n [expr {$P/2 - $tr}]n ${P}n)\n"
    append d "VD d 0 PWL(0 0 ${P}n 0 [expr {$P + $tr}]n $vdd)\n"
    append d ".control\ntran [expr {$P/2000.0}]n [expr {2.2*$P}]n 0 [expr {$P/2000.0}]n\n"
    foreach c $cells {
        # Q's first rise after D rises: a cell whose power-up state settles high before the
        # first edge must not be timed from that settling
        append d "meas tran m_$c trig v(clk) val=[expr {$vdd/2.0}] rise=2 targ v(q_$c) val=[expr {$vdd/2.0}] rise=1 td=${P}n\n"
        append d "echo ARC $c \$&m_$c\n"
    }
    append d "quit\n.endc\n.end\n"
    spit $dir/arc.sp $d
    catch {exec sh -c "cd '$dir' && ngspice -b arc.sp" 2>@1} log
    spit $dir/arc.log $log
    set res {}
    foreach line [split $log \n] { if {[regexp {^ARC (\S+) (\S+)} $line -> c v]} { dict set res $c [expr {$v * 1e9}] } }
    return $res
}
proc compare {measured expected} {
    if {![string is double -strict $measured] || ![string is double -strict $expected] || $expected <= 0} { return [list 0 "measured '$measured' table '$expected'"] }
    set err [expr {($measured - $expected) / $expected}]
    return [list [expr {abs($err) <= 0.10}] [format "bench %.4g ns, table %s ns (%+.1f %%)" $measured $expected [expr {100 * $err}]]]
}
set arc_corners [lmap c $corners {expr {[string match *1v80 $c] || [string match tt_*0v50 $c] ? $c : [continue]}}]
set ::expect {}; set ::measured {}
foreach corner $arc_corners {
    set here [lmap c $cells {expr {$c in [excused [slurp lib/hamsff__$corner.lib]] ? [continue] : $c}}]
    if {[catch {arc_bench $corner $here} res]} { set res {}; puts stderr "arc bench $corner: $res" }
    foreach c $here {
        set m [expr {[dict exists $res $c] ? [dict get $res $c] : "none"}]
        set x [expr {[dict exists $::expect $corner $c] ? [dict get $::expect $corner $c] : "none"}]
        lassign [compare $m $x] ok det
        record liberty_arc_${c}_$corner $ok "CLK->Q rise at mid slew/load: $det"
        dict set ::measured $corner $c $m
    }
}
# Planted fault: a copy of the Liberty with that delay halved must fail the same compare.
set corner [lindex $arc_corners 0]; set c [lindex $cells 0]
if {![file exists lib/hamsff__$corner.lib] || ![dict exists $::measured $corner $c] || ![string is double -strict [dict get $::measured $corner $c]]} {
    record liberty_fault_halved_delay 0 "no committed table or no bench value to plant the fault in"
    exit 1
}
set t [slurp lib/hamsff__$corner.lib]
lassign [table_mid $t $c cell_rise] s l v
set i [string first "cell (\"$c\")" $t]
set j [string first "timing_type : \"rising_edge\";" $t $i]
set k [string first "values(" $t [string first "cell_rise" $t $j]]
set e [string first ");" $t $k]
set vals [string range $t $k $e]
set nums [regexp -all -inline -indices {[-0-9.eE+]+} $vals]
set mid [expr {[llength $nums] / 2}]
lassign [lindex $nums $mid] a b
set half [format %.4g [expr {$v / 2.0}]]
set vals [string replace $vals $a $b $half]
spit $W/fault_halved.lib [string replace $t $k $e $vals]
lassign [table_mid [slurp $W/fault_halved.lib] $c cell_rise] - - fv
lassign [compare [dict get $::measured $corner $c] $fv] fok fdet
record liberty_fault_halved_delay [expr {!$fok && $fv == $half}] "table $v -> $fv ns in a copy: arc check [expr {$fok ? "MISSED it" : "caught it"} ] ($fdet)"

# ---- 6. the list of figures not yet met: what its rows excuse here ---------------------------
# planted: a miss of another check of a cell and corner that a row names (e.g. the CLK->Q
# accuracy of a cell whose tables a row lets fall with the load there), with what the
# excused result measured: not excused.
set named {}
foreach r [nym::rows] { lappend named {*}[dict get $r names] }
set missed {}; set tried {}
dict for {name j} $nym::judged {
    if {[lindex $j 1] eq "" || ![regexp {^liberty_(acc_setup|acc_hold|acc_clkq|monotonic|left_out)_(hamsff__\w+?_\d)_(\w+)$} $name -> k cell corner]} continue
    foreach k2 {acc_setup acc_hold acc_clkq monotonic left_out} {
        set other liberty_${k2}_${cell}_$corner
        if {$k2 eq $k || "check_liberty: $other" in $named} continue
        lappend tried $other
        if {[nym::planted_verdict $other 0 [lindex $j 2] [nym::rows]]} { lappend missed "$other (beside $name)" }
    }
}
record nym_planted_other_check_same_cell_corner [expr {[llength $tried] && ![llength $missed]}] \
    "[llength $tried] misses of other checks of a cell and corner a row names, each with the measured values of the excused one: [expr {[llength $missed] ? "EXCUSED [join $missed {, }]" : "none excused"}]"
# planted bounds and removed rows of every excused result, and stale rows
nym::finish
exit [expr {$failed || $nym::failed ? 1 : 0}]
