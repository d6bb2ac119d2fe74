# Local mismatch and the stated lowest supply.
#
# The kit's mismatch section (hamsff::mismatch_corner, the tt_mm section of
# libs.tech/combined/sky130.lib.spice: MC_MM_SWITCH=1) gives every device instance its own
# AGAUSS draw of the threshold (and oxide) offsets when ngspice expands the netlist; a
# `setseed S` before `reset` redraws them all from seed S, so sample S is the same set of
# devices at every supply.  Each sample is one transient of the toggle bench
# (bench/toggle.tcl: same loads, clock rule and checks as the corner sweep, periods taken
# from the tt sweep's FO4 at that supply).
#
# Stated lowest supply of a flip-flop: start at its all-corner lowest supply (the highest of
# its lowest supplies over hamsff::corners, from reports/topology_<corner>.csv) and go up in
# hamsff::sweep_step until at least hamsff::mismatch_yield of hamsff::mismatch_samples
# samples toggle (at most hamsff::mismatch_search above where it started); samples also run
# at +1 and +2 steps above it.  Sessions: one per supply
# and half of the samples, BENCH_JOBS (default 2) at once.
#
# Writes reports/mismatch.md, reports/mismatch.csv (every sample), reports/stated_supply.csv
# (read through scripts/stated_supply.tcl).
# usage: tclsh bench/mismatch.tcl
source [file join [file dirname [info script]] toggle.tcl]
source [file join $::top scripts stated_supply.tcl]

set rep [file join $::top reports]
set out [file join $::top build bench mismatch]
file mkdir $out
set corners [dict keys $::hamsff::corners]
set c0 [lindex $corners 0]
set nsamp $::hamsff::mismatch_samples
set yield $::hamsff::mismatch_yield
set step $::hamsff::sweep_step
set jobs [expr {[info exists ::env(BENCH_JOBS)] && [string is integer -strict $::env(BENCH_JOBS)] && $::env(BENCH_JOBS) > 0 ? $::env(BENCH_JOBS) : 2}]
set t0 [clock milliseconds]

# ---- the corner sweep's results -----------------------------------------------------
proc sweep_rows {corner} {
    set h [open [file join $::rep topology_$corner.csv]]; gets $h header; set names [split $header ,]
    set rows {}
    while {[gets $h line] >= 0} {
        regexp {^(.*),"(.*)"$} $line -> head reason
        set r {}
        foreach n [lrange $names 0 end-1] v [split $head ,] { dict set r $n $v }
        lappend rows $r
    }
    close $h
    return $rows
}
set lowest {}; set fo4 {}
foreach c $corners {
    set rows [sweep_rows $c]
    foreach r $rows {
        if {$c eq $c0} { dict set fo4 [format %.3f [dict get $r vdd]] [dict get $r fo4] }
        dict set byv $c [dict get $r cell] [dict get $r vdd] [dict get $r toggles]
    }
    dict for {tag vs} [dict get $byv $c] {
        set low ""
        foreach v [lsort -real -decreasing [dict keys $vs]] { if {![dict get $vs $v]} break; set low $v }
        dict set lowest $tag $c $low
    }
}
proc key {v} { return [format %.3f $v] }
# FO4 at a supply: from the tt sweep, or log-linear between/after its nearest points
proc fo4_at {v} {
    if {[dict exists $::fo4 [key $v]]} { return [dict get $::fo4 [key $v]] }
    set vs [lsort -real [dict keys $::fo4]]
    set lo [lindex $vs 0]; set hi [lindex $vs end]
    foreach x $vs { if {$x <= $v} { set lo $x } }
    foreach x [lreverse $vs] { if {$x >= $v} { set hi $x } }
    if {$lo == $hi} { set lo [lindex $vs end-1]; set hi [lindex $vs end] }
    set dl [dict get $::fo4 [key $lo]]; set dh [dict get $::fo4 [key $hi]]
    return [expr {$dl * exp(log($dh / $dl) * ($v - $lo) / ($hi - $lo))}]
}

lassign [bench::entries] entries missing
set entries [concat $entries [bench::kit_entries]]
set mm_lib ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [lindex $::hamsff::mismatch_corner 0]\n.temp [lindex $::hamsff::mismatch_corner 1]"
set vmax [tcl::mathfunc::max {*}$::hamsff::sweep_supplies]

# ---- the samples: sessions of {supply, flip-flops, seeds} ---------------------------------
set res {}      ;# key(v) -> tag -> seed -> result
set sid 0
foreach f [glob -nocomplain -directory $out s*] { file delete -force $f }
file delete [file join $out jobs.txt]
set secs_all 0
set running 0
proc finished {chan id} {
    if {[gets $chan line] >= 0} { return }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} err]} { puts "mismatch session $id failed: $err" }
    incr ::running -1
}
# one session: a child tclsh running bench::toggle_run on its share of the seeds
proc run_sessions {work} {
    global out jobs running entries mm_lib
    set queue {}
    foreach {v tags} $work {
        set per [expr {$bench::per_fo4 * [fo4_at $v]}]
        set es [lmap e $entries {expr {[lindex $e 0] in $tags ? $e : [continue]}}]
        set half [expr {($::nsamp + 1) / 2}]
        foreach seeds [list [seeds 1 $half] [seeds [expr {$half + 1}] $::nsamp]] {
            if {![llength $seeds]} continue
            set id [incr ::sid]
            set dir [file join $out s$id]
            set h [open [file join $out jobs.txt] a]; puts $h "$id $v [llength $es] flip-flops, seeds [lindex $seeds 0]..[lindex $seeds end]"; close $h
            file mkdir $dir
            set pts [lmap s $seeds {list $v $per $s}]
            # a transient that does not run to its end (time-point bound, bench/common.tcl)
            # leaves error.txt and no result
            set job "source [list [file join $::top bench toggle.tcl]]\n"
            append job "if \{\[catch \{bench::toggle_run [lindex $::hamsff::mismatch_corner 0] [list $dir] [list $es] [list $pts] [list [dict create lib $mm_lib]]\} r\]\} \{\n"
            append job "    bench::writefile [list [file join $dir error.txt]] \$r\n    exit 1\n\}\n"
            append job "bench::writefile [list [file join $dir result.tcl]] \$r\n"
            bench::writefile [file join $dir job.tcl] $job
            lappend queue [list $id $v $dir]
        }
    }
    set todo $queue
    while {[llength $queue] || $running > 0} {
        if {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue job]
            lassign $job id v dir
            file delete [file join $dir result.tcl] [file join $dir error.txt]
            set chan [open "|tclsh [file join $dir job.tcl] 2>@1" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list finished $chan $id]
            incr running
            continue
        }
        vwait running
    }
    # a session that did not finish fails the run, naming supply, seeds and cause
    set fails {}
    foreach job $todo {
        lassign $job id v dir
        if {![file exists [file join $dir result.tcl]]} {
            set e [file join $dir error.txt]
            lappend fails "session $id: [expr {[file exists $e] ? [bench::readfile $e] : "$v V left no result (log: $dir/toggle.log)"}]"
        }
    }
    if {[llength $fails]} {
        puts stderr "mismatch failed:\n  [join $fails "\n  "]"
        exit 1
    }
    foreach job $todo {
        lassign $job id v dir
        set f [file join $dir result.tcl]
        lassign [bench::readfile $f] r secs
        set ::secs_all [expr {$::secs_all + $secs}]
        dict for {seed byTag} $r {
            dict for {tag x} $byTag { dict set ::res [key $v] $tag $seed $x }
        }
    }
}
proc seeds {a b} { set l {}; for {set s $a} {$s <= $b} {incr s} { lappend l $s }; return $l }
proc yield_at {tag v} {
    if {![dict exists $::res [key $v] $tag]} { return "" }
    set n 0; set ok 0
    dict for {s r} [dict get $::res [key $v] $tag] { incr n; if {[dict get $r toggles]} { incr ok } }
    return [expr {double($ok) / $n}]
}

# ---- search upward from the all-corner lowest supply ---------------------------------------
set cand {}
set state {}
foreach e $entries {
    set tag [lindex $e 0]
    set ls [dict values [dict get $lowest $tag]]
    if {"" in $ls} { dict set state $tag "toggles at no supply at some corner"; continue }
    dict set cand $tag [format %.3f [tcl::mathfunc::max {*}$ls]]
    dict set start $tag [dict get $cand $tag]
}
set rounds 0
while 1 {
    # what each undecided flip-flop still needs: its candidate, +1 and +2 steps
    set need {}
    dict for {tag v} $cand {
        if {[dict exists $state $tag]} continue
        foreach k {0 1 2} {
            set x [expr {$v + $k * $step}]
            if {$x > $vmax + 1e-9} continue
            if {![dict exists $res [key $x] $tag]} { dict lappend need [key $x] $tag }
        }
    }
    if {![dict size $need]} {
        set more 0
        dict for {tag v} $cand {
            if {[dict exists $state $tag]} continue
            if {[yield_at $tag $v] >= $yield} { dict set state $tag stated; continue }
            set nv [format %.3f [expr {$v + $step}]]
            set ceiling [expr {min($vmax, [dict get $start $tag] + $::hamsff::mismatch_search)}]
            if {$nv > $ceiling + 1e-9} { dict set state $tag "below [expr {100 * $yield}] % of samples up to [format %.3f $v] V"; continue }
            dict set cand $tag $nv
            set more 1
        }
        if {!$more} break
        continue
    }
    incr rounds
    puts "mismatch round $rounds: [join [lmap {v t} $need {format "%s V (%d)" $v [llength $t]}] {, }]"
    run_sessions $need
}

# ---- the proof that samples differ: two identical devices, two seeds, one repeat ----------
proc sampling_check {} {
    global out mm_lib
    set dir [file join $out sampling]
    bench::deckdir $dir
    set d "* mismatch sampling check\n$mm_lib\n"
    foreach k {1 2} { append d "VN$k dn$k 0 0.3\nXN$k dn$k g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15\nVP$k dp$k 0 -0.3\nXP$k dp$k gp 0 0 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n" }
    append d "VG g 0 0.3\nVGP gp 0 -0.3\n.control\n"
    foreach s {1 2 1} {
        append d "setseed $s\nreset\nop\nlet n1 = abs(i(VN1))\nlet n2 = abs(i(VN2))\nlet p1 = abs(i(VP1))\nlet p2 = abs(i(VP2))\necho draw $s \$&n1 \$&n2 \$&p1 \$&p2\n"
    }
    append d ".endc\n.end\n"
    bench::writefile [file join $dir check.sp] $d
    lassign [bench::ngspice $dir check.sp] log secs
    return [regexp -all -inline -line {^draw .*$} $log]
}
set draws [sampling_check]

# ---- stated supply ----------------------------------------------------------------------
set h [open [file join $rep stated_supply.csv] w]
puts $h "cell,subckt,all_corner_lowest,worst_corner,stated_supply,samples,toggling_at_stated,note"
foreach e $entries {
    lassign $e tag sub
    set ls [dict get $lowest $tag]
    set worst ""; set all ""
    if {"" ni [dict values $ls]} {
        set all [tcl::mathfunc::max {*}[dict values $ls]]
        # the worst corner: where the lowest supply is highest (the first such in table order)
        foreach c $corners { if {[dict get $ls $c] == $all} { set worst $c; break } }
        set all [format %.3f $all]
    }
    set st [expr {[dict get $state $tag] eq "stated" ? [dict get $cand $tag] : ""}]
    set y [expr {$st eq "" ? "" : [yield_at $tag $st]}]
    puts $h [join [list $tag $sub $all $worst $st $nsamp [expr {$y eq "" ? "" : round($y * $nsamp)}] "\"[dict get $state $tag]\""] ,]
}
close $h

# every sample, for the record
set h [open [file join $rep mismatch.csv] w]
puts $h "cell,vdd,seed,toggles,tcq_rise,tcq_fall,energy,reason"
foreach v [lsort -real [dict keys $res]] {
    foreach e $entries {
        set tag [lindex $e 0]
        if {![dict exists $res $v $tag]} continue
        foreach s [lsort -integer [dict keys [dict get $res $v $tag]]] {
            set r [dict get $res $v $tag $s]
            puts $h [join [list $tag $v $s [dict get $r toggles] [dict get $r tcq_rise] [dict get $r tcq_fall] [dict get $r energy] "\"[dict get $r reason]\""] ,]
        }
    }
}
close $h

# ---- report -----------------------------------------------------------------------------
proc fmt {x {unit ""}} {
    if {$x eq ""} { return "-" }
    foreach {s p} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($x) < $s * 1000} { return "[format %.3g [expr {$x / $s}]] $p$unit" }
    }
    return "[format %.3g $x] $unit"
}
# mean, standard deviation, min, max of a list ("" when empty)
proc spread {l} {
    set n [llength $l]
    if {!$n} { return {"" "" "" ""} }
    set m [expr {[tcl::mathop::+ {*}$l] / double($n)}]
    set v 0.0
    foreach x $l { set v [expr {$v + ($x - $m) ** 2}] }
    set sd [expr {$n > 1 ? sqrt($v / ($n - 1)) : 0.0}]
    return [list $m $sd [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
}
set m "# Local mismatch and the stated lowest supply\n\n"
append m "Generated by `make` (`bench/mismatch.tcl`) from the extracted netlists and the corner sweep of `reports/topology.md`; session times go to `build/logs/bench_times.txt`.\n\n"
append m "## Method\n\n"
append m "- Models: the kit's mismatch section `[lindex $::hamsff::mismatch_corner 0]` of `libs.tech/combined/sky130.lib.spice` (MC_MM_SWITCH=1) at [lindex $::hamsff::mismatch_corner 1] C. "
append m "Each device instance's threshold offset is an AGAUSS draw inside the kit's model subcircuit, made when ngspice expands the netlist; `setseed S` before `reset` redraws every instance from seed S, so sample S is the same set of devices at every supply.\n"
append m "- Each sample is one transient of the toggle bench of `reports/topology.md` (same loads, clock rule, reset phase, checks and energy window), with the period of the $c0 sweep at that supply; seeds 1..$nsamp. "
append m "Every flip-flop runs from its R+C netlist, the kit references ([join [lmap k $::hamsff::kit_references {format "`%s`" $k}] {, }], tagged `kit_*`) extracted from the kit's GDS as the hamsff cells are.\n"
append m "- **Stated lowest supply**: from the flip-flop's all-corner lowest supply (the highest of its lowest supplies over the [llength $corners] corners), upward in [expr {round($step * 1000)}] mV steps until at least [expr {round($yield * 100)}] % of the $nsamp samples toggle. Samples run at the stated supply and at +[expr {round($step * 1000)}] and +[expr {round(2 * $step * 1000)}] mV (and at every step tried below it).\n"
append m "- Sampling check (two identical nfet_01v8_lvt W=0.52 and two pfet_01v8 W=0.84, L=0.15, at |Vgs| = |Vds| = 0.3 V; drain currents in A for seed 1, seed 2, seed 1 again): the devices differ within a draw, the draws differ between seeds, and a seed repeats exactly:\n\n"
append m "| seed | nfet 1 | nfet 2 | pfet 1 | pfet 2 |\n|---|---|---|---|---|\n"
foreach dl $draws { append m "| [join [lrange $dl 1 end] { | }] |\n" }
append m "\n## Stated lowest supply\n\n"
append m "| flip-flop | all-corner lowest supply | worst corner | stated lowest supply | samples toggling there |\n|---|---|---|---|---|\n"
set st_rows [stated::read [file join $rep stated_supply.csv]]
foreach e $entries {
    set r [dict get $st_rows [lindex $e 0]]
    set st [dict get $r stated_supply]
    append m "| [lindex $e 0] | [expr {[dict get $r all_corner_lowest] eq "" ? "none" : "[dict get $r all_corner_lowest] V"}] | [expr {[dict get $r worst_corner] eq "" ? "-" : [dict get $r worst_corner]}] | [expr {$st eq "" ? "none ([dict get $r note])" : "$st V"}] | [expr {$st eq "" ? "-" : "[dict get $r toggling_at_stated] / $nsamp"}] |\n"
}
append m "\n## Samples\n\nPer flip-flop and supply: the share of samples that toggle, and over the toggling samples the mean, standard deviation and range of clock-to-Q (mean of rise and fall) and of the energy per cycle.\n\n"
append m "| flip-flop | VDD | period | toggling | CLK-Q mean | CLK-Q sd | CLK-Q min..max | E mean | E sd | E min..max |\n|---|---|---|---|---|---|---|---|---|---|\n"
foreach e $entries {
    set tag [lindex $e 0]
    foreach v [lsort -real [dict keys $res]] {
        if {![dict exists $res $v $tag]} continue
        set tq {}; set en {}; set n 0; set ok 0
        dict for {s r} [dict get $res $v $tag] {
            incr n
            if {![dict get $r toggles]} continue
            incr ok
            if {[dict get $r tcq_rise] ne "" && [dict get $r tcq_fall] ne ""} { lappend tq [expr {([dict get $r tcq_rise] + [dict get $r tcq_fall]) / 2.0}] }
            lappend en [dict get $r energy]
        }
        lassign [spread $tq] tm tsd tmin tmax
        lassign [spread $en] em esd emin emax
        append m "| $tag | $v V | [fmt [expr {$bench::per_fo4 * [fo4_at $v]}] s] | $ok / $n ([format %.0f [expr {100.0 * $ok / $n}]] %) | [fmt $tm s] | [fmt $tsd s] | [fmt $tmin s]..[fmt $tmax s] | [fmt $em J] | [fmt $esd J] | [fmt $emin J]..[fmt $emax J] |\n"
    }
}
append m "\nData: `reports/mismatch.csv` (every sample), `reports/stated_supply.csv`.\n"
bench::writefile [file join $rep mismatch.md] $m

set total [expr {([clock milliseconds] - $t0) / 1000.0}]
file mkdir [file join $::top build logs]
set h [open [file join $::top build logs bench_times.txt] a]
puts $h "mismatch [clock format [clock seconds] -gmt 1], BENCH_JOBS=$jobs: $rounds rounds, ngspice session time [format %.0f $secs_all] s, wall [format %.0f $total] s"
close $h
puts "wrote reports/mismatch.md, reports/stated_supply.csv in [format %.0f $total] s ($rounds rounds)"
