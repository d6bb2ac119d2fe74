# Shared procedures of the hamsff benches (sourced by bench/*.tcl and tests/check_toggle.tcl).
set ::top [file normalize [file join [file dirname [info script]] ..]]
source [file join $::top tech hamsff_tech.tcl]
source [file join $::top sim spice_common.tcl]

namespace eval bench {
    variable kit_spice ""
    # DC and FO4 decks: the tolerances of ../shared/notes/ngspice-benches.md
    variable options ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15"
    # Toggle decks: reltol/abstol/vntol loosened; with the tighter set one ss point at
    # 0.2 V took 21 min (tiny steps after the first clock edge), with this set 25 s.
    variable tran_options ".options method=gear reltol=1e-3 abstol=1e-14 vntol=1e-6 gmin=1e-15"
}
set bench::kit_spice [hamsff::kit_file spice]

# The kit cells a bench uses as fixtures (clock driver, feedback and load inverters, the FO4
# chain), the same for every flip-flop under test: their subcircuits copied out of the kit's
# SPICE netlist into build/bench/netlists/kit_fixtures.spice, so that a deck never holds the
# kit's schematic flip-flops beside the extracted ones of the same name.
namespace eval bench { variable fixtures {sky130_fd_sc_hd__inv_1} }
proc bench::fixture_spice {} {
    variable fixtures
    set text [readfile $bench::kit_spice]
    set out "* kit fixtures of the benches, from $bench::kit_spice (bench/common.tcl)\n"
    foreach sub $fixtures {
        set a [string first "\n.subckt $sub " $text]
        set b [string first "\n.ends" $text [expr {$a + 1}]]
        if {$a < 0 || $b < 0} { error "no .subckt $sub in $bench::kit_spice" }
        append out [string range $text [expr {$a + 1}] [expr {$b + 5}]]\n
    }
    set dir [file join $::top build bench netlists]
    file mkdir $dir
    set f [file join $dir kit_fixtures.spice]
    # sessions of several corners write it at once: each writes its own and renames it
    writefile $f.[pid] $out
    file rename -force $f.[pid] $f
    return $f
}
# The .include lines of a deck that simulates the netlist FILES: the fixtures (unless the kit's
# whole netlist is one of the files, as in the schematic device study), then each file once.
proc bench::includes {files} {
    set d [expr {$bench::kit_spice in $files ? "" : ".include [fixture_spice]\n"}]
    foreach f [lsort -unique $files] { append d ".include $f\n" }
    return $d
}

proc bench::lib_line {corner} {
    lassign [dict get $::hamsff::corners $corner] section temp
    return ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $temp"
}

proc bench::readfile {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc bench::writefile {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Pins of a .subckt in a netlist file, in order.
proc bench::subckt_pins {file name} {
    set text [readfile $file]
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> p]} { error "no .subckt $name in $file" }
    return [string trim $p]
}

# Parasitic resistors below r_merge (ohm) are merged, their two nodes joined, in the netlists
# the benches simulate (bench::bench_netlist).  Magic's R+C extraction writes resistors down to
# 0.08 ohm (12 S); at -40 C below 0.35 V the other conductances at a node are 1e-13 S and less
# (capacitance over a time step, subthreshold devices, gmin 1e-15 S), a spread of 1e14 and
# more that leaves a Newton update few of double precision's 16 digits: the iterations failed
# to converge, every failure cut the step by 8, and a transient took 1/250 to 1/2000 of its
# step cap (tt_n40C 0.325 V, six flip-flops: 7 of 58 s in 5000 time points, 22 minutes for
# 23 s; ss_n40C 0.325 V, hamsff__dfbbp_tg_1 alone: 290 of 470 s in 30000 points) or
# sat on a wrong level (tt_n40C 0.275 V, hamsff__dfxtp_c2mos_1 alone: Q held at 0.19 V for a
# fifth of a period, "does not toggle", 19888 time points).  With the resistors below 1 ohm
# merged the same transients take 2128 to 7359 points and agree with those whose resistors
# were raised to 1 ohm instead (the CLK->Q within 0.6 %); at tt_027C from 0.8 V up the merge
# moved no CLK->Q or energy by more than 1.1e-4 of itself.
namespace eval bench { variable r_merge 1.0 }

proc bench::uf_find {arr x} { upvar $arr up; while {[info exists up($x)]} { set x $up($x) }; return $x }
# The netlist the benches simulate for the extracted netlist FILE: a copy under
# build/bench/netlists/ with every resistor below r_merge merged (a node joined to a pin takes
# the pin's name; a resistor between two pins stays).  Returns its path.
proc bench::bench_netlist {file} {
    variable r_merge
    set lines [split [readfile $file] \n]
    set pins {}
    foreach l $lines { if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $l -> p]} { set pins [regexp -all -inline {\S+} $p] } }
    # union-find over node names (up: node -> the node it was joined to); a set's name is a
    # pin's when it holds one
    array set up {}
    set drop {}
    set i 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[string match {[Rr]*} $l] && [llength $w] == 4 && [string is double -strict [lindex $w 3]] && [lindex $w 3] < $r_merge} {
            set a [uf_find up [lindex $w 1]]; set b [uf_find up [lindex $w 2]]
            if {$a eq $b} { lappend drop $i } elseif {!($a in $pins && $b in $pins)} {
                if {$b in $pins} { lassign [list $b $a] a b }
                set up($b) $a
                lappend drop $i
            }
        }
        incr i
    }
    set out "* $file with resistors below [format %g $r_merge] ohm merged (bench/common.tcl)\n"
    set i 0
    foreach l $lines {
        if {$i in $drop} { incr i; continue }
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- $l {
            [Xx]* { for {set k 1} {$k <= 4} {incr k} { lset w $k [uf_find up [lindex $w $k]] }; set l [join $w] }
            [RrCc]* {
                lset w 1 [uf_find up [lindex $w 1]]; lset w 2 [uf_find up [lindex $w 2]]
                # an element between two joined nodes carries nothing
                if {[lindex $w 1] eq [lindex $w 2]} { incr i; continue }
                set l [join $w]
            }
        }
        append out $l\n
        incr i
    }
    set dir [file join $::top build bench netlists]
    file mkdir $dir
    set f [file join $dir [file tail $file]]
    # sweeps of several corners write the same file at once: each writes its own and renames it
    writefile $f.[pid] $out
    file rename -force $f.[pid] $f
    return $f
}

# A deck directory with the project's .spiceinit (sim/spice_common.tcl).
proc bench::deckdir {dir} { spice_rundir $dir }

# Every transient of the benches is bounded by its number of time points, the same on every
# machine: ngspice stops it after N accepted points ("stop after N", set afresh before each
# tran), N = point_margin x its length / its step cap.  The step cap alone makes length / cap
# points (toggle: ncyc x step_div = 2000; FO4 pass: 1500; leakage: 800); the clock's
# breakpoints and the error control at the edges add to that.  In the nine-corner sweep and
# the mismatch run (netlists of bench::bench_netlist) a toggle transient took 2128 to 2639
# points, and 7359 at ss_n40C 0.275 V where every flip-flop had already failed; an FO4 pass
# 1520 to 2526, and up to 8010 at ss_n40C 0.3 V, below the supplies where the chain switches;
# a leakage transient 820 to 827.  10 leaves a factor 2.7 (toggle) and 1.9 (FO4) over the
# most seen and still stops a transient whose step has collapsed.  A transient that reaches
# its bound makes its run fail by name ("time-point bound reached"), never a verdict.  Each
# time point's Newton iterations are bounded by ngspice's own count (itl4); operating points
# and DC sweeps (op, dc) are bounded by their step counts and ngspice's iteration limits
# (itl1, itl2).
namespace eval bench { variable point_margin 10 }

# The bound of a transient whose length is RATIO times its step cap (the control lines:
# spice_tran_bounded, the verdict: spice_tran_faults, sim/spice_common.tcl).
proc bench::point_bound {ratio} { return [expr {int(ceil($bench::point_margin * $ratio))}] }

# Run ngspice in batch mode in dir on deck; log to deck.log; returns {log seconds} (the
# seconds go to the logs under build/ only).
proc bench::ngspice {dir deck} {
    set t0 [clock milliseconds]
    catch {exec sh -c "cd '$dir' && ngspice -b '$deck' > '[file rootname $deck].log' 2>&1"}
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list [readfile [file join $dir [file rootname $deck].log]] $secs]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames: returns dict name -> list.
proc bench::read_wrdata {file} {
    set h [open $file]
    gets $h header
    set names [string tolower [regexp -all -inline {\S+} $header]]
    set data [regexp -all -inline {\S+} [read $h]]
    close $h
    # rows may be wrapped: read the numbers as one stream, one row per len(names)
    set n [llength $names]
    set rows [expr {[llength $data] / $n}]
    set d {}
    set k 0
    foreach name $names {
        set col {}
        for {set r 0} {$r < $rows} {incr r} { lappend col [lindex $data [expr {$r * $n + $k}]] }
        dict set d $name $col
        incr k
    }
    return $d
}

# Linear interpolation of y(t) at time ts (t ascending).
proc bench::at {t y ts} {
    set n [llength $t]
    set lo 0; set hi [expr {$n - 1}]
    if {$ts <= [lindex $t 0]} { return [lindex $y 0] }
    if {$ts >= [lindex $t end]} { return [lindex $y end] }
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $ts} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $t $lo]; set t1 [lindex $t $hi]
    set y0 [lindex $y $lo]; set y1 [lindex $y $hi]
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($ts - $t0) / ($t1 - $t0)}]
}

# First time in [ta, tb] where y crosses level (dir rise|fall); "" if none.
proc bench::cross {t y level dir ta tb} {
    set n [llength $t]
    set pt ""; set py ""
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $ta} { set pt $ti; set py [lindex $y $i]; continue }
        if {$ti > $tb} break
        set yi [lindex $y $i]
        if {$py ne ""} {
            if {($dir eq "rise" && $py < $level && $yi >= $level) || ($dir eq "fall" && $py > $level && $yi <= $level)} {
                if {$yi == $py} { return $ti }
                return [expr {$pt + ($ti - $pt) * ($level - $py) / ($yi - $py)}]
            }
        }
        set pt $ti; set py $yi
    }
    return ""
}

# Trapezoid integral of y over [ta, tb].
proc bench::integ {t y ta tb} {
    set s 0.0
    set n [llength $t]
    set pt $ta; set py [at $t $y $ta]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti <= $ta} continue
        if {$ti >= $tb} break
        set yi [lindex $y $i]
        set s [expr {$s + 0.5 * ($yi + $py) * ($ti - $pt)}]
        set pt $ti; set py $yi
    }
    set yb [at $t $y $tb]
    return [expr {$s + 0.5 * ($yb + $py) * ($tb - $pt)}]
}
