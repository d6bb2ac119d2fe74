# hamsff characteriser: one cell at one Liberty corner, in ONE ngspice session.
#
# usage: tclsh char/char.tcl CELL NETLIST CORNER OUTDIR INDEXFILE ?STEPSCALE?
#   STEPSCALE  every maximum time step scaled by this (1; char/stepcheck.tcl compares)
#   NETLIST    a SPICE file holding .subckt CELL (pins connected by name)
#   INDEXFILE  the corner's slew and load index (char/index.tcl)
#   writes     OUTDIR/CELL.frag  (the Liberty cell group)
#              OUTDIR/CELL.data  (a Tcl dict of key figures and the CPU time, for reports)
#              OUTDIR/CELL.fail  (instead of the two above, when the cell does not work here)
#
# How: ngspice runs in pipe mode with the models loaded once (about 4.5 s).  The deck holds one
# copy of the cell with its own CLK, D, SET_B, RESET_B sources, load and supply sense source;
# Tcl sets the sources' PWL points and the load with `alter`, runs one transient per table
# point or search step, reads the waveforms back (wrdata) and measures them itself.  (Several
# copies in one transient cost more than as many transients: every copy takes the time steps
# of all the others' edges; measured 12x for 7 copies, 400x for 49.)
#   tables       7x7 CLK->Q and async->Q delay, transition and internal energy
#   constraints  3x3 (related slew x constrained slew) searches.  Each starts with a reference
#                run (data far from the edge) in its own stimulus, whose delay sets the 10 %
#                push-out limit; then bisection inside a window predicted from the table
#                points done before it, interpolating in 1/(delay - ref) where both ends of
#                the bracket measured a delay.  Every search is bracketed to `resolution` x
#                the CLK->Q at its related-pin slew; the passing end is written.
#   time step    capped at `step_fraction` of the delay a transient measures; trtol=1 and, below
#                1 V, chgtol=1e-16 (see the deck) make the result independent of that cap
#                (char/stepcheck.tcl, tests/check_char_step.tcl).
# Thresholds: delays at 50 % of VDD, transitions 20-80 %; input edges are linear ramps whose
# 20-80 % time is the slew (0-100 % = slew / 0.6), centred on their nominal time.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top char corners.tcl]
source [file join $top cells cells.tcl]

lassign $argv cell netlist corner outdir indexfile stepscale
if {$indexfile eq ""} { puts stderr "usage: tclsh char/char.tcl CELL NETLIST CORNER OUTDIR INDEXFILE"; exit 2 }
set netlist [file normalize $netlist]
file mkdir $outdir
set outdir [file normalize $outdir]
file delete -force $outdir/$cell.frag $outdir/$cell.data $outdir/$cell.fail
lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
set f [open $indexfile]; set idx [read $f]; close $f
if {[dict exists $::hamsffchar::corner_settings $corner]} { set idx [dict merge $idx [dict get $::hamsffchar::corner_settings $corner]] }
set slews [dict get $idx slews]
set loads [dict get $idx loads]
set ns [llength $slews]; set nl [llength $loads]
set lmid [expr {$nl / 2}]; set smid [expr {$ns / 2}]
set cidx $::hamsffchar::constraint_points
set NS 1   ;# copies of the cell in the deck (see transient)
set pushout $::hamsffchar::pushout
if {$stepscale eq ""} { set stepscale 1.0 }
set hv [expr {$vdd / 2.0}]
proc ramp {slew} { expr {$slew / 0.6} }   ;# 20-80 % slew -> 0-100 % ramp (ns)

# ---- pins and function -------------------------------------------------------------------
set f [open $netlist]; set text [read $f]; close $f
if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> pins]} { puts stderr "char: no .subckt $cell in $netlist"; exit 2 }
set pins [string trim $pins]
set has_s [expr {"SET_B" in $pins}]
set has_r [expr {"RESET_B" in $pins}]
# Q with SET_B and RESET_B both low: the cell description's ff (clear_preset_var1) for
# hamsff cells; kit cells here have no SET_B.
set both_low_q 0
set kitcell [string match sky130_* $cell]
if {!$kitcell} {
    set ff [hamsff::cell_get $cell ff]
    if {$has_s && $has_r} { set both_low_q [expr {[dict get $ff clear_preset_var1] eq "H"}] }
    set footprint [hamsff::cell_get $cell footprint]
} else {
    set ff [dict create next_state D clocked_on CLK]
    if {$has_r} { dict set ff clear !RESET_B }
    regsub {_\d+$} [string map {sky130_fd_sc_hd__ ""} $cell] "" footprint
}
set node {CLK c D d SET_B s RESET_B r Q q VGND 0 VNB 0 VPWR vp VPB vp}

# ---- the deck: NS slots -------------------------------------------------------------------------
set nedge {c 8 d 4 s 4 r 4}
set srcs [list c d]
if {$has_s} { lappend srcs s }
if {$has_r} { lappend srcs r }
set deck "* $cell at $corner ($section, ${tempc} C, $vdd V)\n.param vdd=$vdd\n"
append deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $tempc\n"
# trtol=1 (the default is 7): with 7 the 20-80 % transitions were 3 % off and a hold value
# moved by 13 resolutions with the time step.  gminsteps=0: the operating point without gmin
# stepping is 3x faster (a transient that finds none retries with it, see transient1).
# chgtol: the charge tolerance of the truncation-error control; its default (1e-14 C) is larger
# than the charge of a fF node at 0.5 V, which left that control blind below 1 V (CLK->Q 0.6 %
# off, hold values moving with the time step)
append deck ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15 trtol=1 klu gminsteps=0 chgtol=[expr {$vdd < 1.0 ? 1e-16 : 1e-14}]\n.include $netlist\n"
append deck "VPWR vpwr 0 {vdd}\n"
for {set k 0} {$k < $NS} {incr k} {
    # sources start as constants; every transient sets their PWL points with `alter`
    foreach x $srcs { append deck "V$x$k $x$k 0 PWL(0 0 1 0)\n" }
    append deck "VP$k vpwr vp$k 0\n"
    append deck "X$k [lmap p $pins {set n [dict get $node $p]; expr {$n eq "0" ? 0 : "$n$k"}}] $cell\nCL$k q$k 0 1e-15\n"
}
append deck ".end\n"
set f [open $outdir/$cell.sp w]; puts -nonewline $f $deck; close $f
set f [open $outdir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f

# ---- the ngspice session (pipe mode) ---------------------------------------------------------------
set env(OMP_NUM_THREADS) 1
set logf [open $outdir/$cell.log w]
set sp [open "|sh -c {cd '$outdir' && exec ngspice -p $cell.sp 2>&1}" r+]
fconfigure $sp -buffering line
set nsent 0
# Send commands; return ngspice's output up to a marker.
proc sp {cmds} {
    global sp logf nsent
    incr nsent
    foreach c [split $cmds \n] { if {$c ne ""} { puts $sp $c } }
    puts $sp "echo @@END$nsent"
    set out {}
    while {1} {
        if {[gets $sp l] < 0} { puts stderr "char: ngspice ended (see $::outdir/$::cell.log)"; puts $logf $out; close $logf; exit 1 }
        if {[string match "@@END$nsent*" $l]} break
        append out $l \n
    }
    puts $logf $out
    return $out
}
set save {}
for {set k 0} {$k < $NS} {incr k} {
    lappend save v(q$k) i(vp$k)
    foreach x $srcs { lappend save i(v$x$k) }
}
sp "set wr_singlescale\nset wr_vecnames\nset noaskquit\nsave [join $save]"

# A slot's stimulus: dict src -> {v0 LEVEL edges {{t level} ...} slew S}; times in ns.
# Unused sources stay at their idle level (CLK 0, D 0, SET_B/RESET_B 1).
proc idle {x} { expr {$x in {s r} ? 1 : 0} }
set nrun 0
# Run the slots (each {stim load-pF ?tmax?}) one transient each, in this session: one copy of
# the cell per transient (measured: 7 copies of a flop in one netlist cost 12x one copy, 49
# copies 400x, because every copy takes the steps of all the others' edges).  tmax (ns) caps
# the time step; a slot's own tmax, when given, overrides it.  Returns a dict of columns
# time$k, v(q$k), i(vp$k), i(v<src>$k) for slot k.
proc transient {slots tstop tmax} {
    set D {}
    set k 0
    foreach slot $slots {
        lassign $slot st cl tm
        if {$tm eq ""} { set tm $tmax }
        dict for {name col} [transient1 $st $cl $tstop $tm] {
            if {$name eq "time"} { dict set D time$k $col } else { dict set D [string map [list 0) "$k)"] $name] $col }
        }
        incr k
    }
    return $D
}
proc transient1 {st cl tstop tmax} {
    global srcs outdir nrun stepscale
    set cmds {}
    set k 0
    foreach x $srcs {
        set w [expr {[dict exists $st $x] ? [dict get $st $x] : [dict create v0 [idle $x] edges {} slew 1]}]
        set r [ramp [dict get $w slew]]
        set v [dict get $w v0]
        set pts [list 0 [expr {$v * $::vdd}]]
        set tl -1e30
        foreach ed [lsort -real -index 0 [dict get $w edges]] {
            lassign $ed t nv
            if {$t - $r / 2 <= $tl} { error "char: edges of $x overlap at $t ns" }
            set tl [expr {$t + $r / 2}]
            lappend pts [format %.9g [expr {($t - $r / 2) * 1e-9}]] [expr {$v * $::vdd}] [format %.9g [expr {$tl * 1e-9}]] [expr {$nv * $::vdd}]
            set v $nv
        }
        lappend pts [format %.9g [expr {2 * max($tstop, $tl) * 1e-9}]] [expr {$v * $::vdd}]
        lappend cmds "alter @v$x$k\[pwl\] = \[ [join $pts] \]"
    }
    lappend cmds "alter cl$k = [format %.6g [expr {$cl * 1e-12}]]"
    incr nrun
    set tmax [expr {$tmax * $stepscale}]
    lappend cmds "tran [format %.6g [expr {$tmax * 1e-9}]] [format %.6g [expr {$tstop * 1e-9}]] 0 [format %.6g [expr {$tmax * 1e-9}]]"
    # one file per cell: several cells of a corner share OUTDIR
    set file $outdir/$::cell.run.txt
    file delete $file
    set vecs [list v(q$k) i(vp$k)]
    foreach x $srcs { lappend vecs i(v$x$k) }
    lappend cmds "wrdata $file [join $vecs]" "destroy all"
    set out [sp [join $cmds \n]]
    if {![file exists $file]} {
        # the operating point without gmin stepping (gminsteps=0, 3x faster) did not converge:
        # once more with ngspice's default stepping
        set out [sp [join [concat [list "option gminsteps=10"] $cmds [list "option gminsteps=0"]] \n]]
    }
    if {![file exists $file]} { error "char: transient $nrun wrote no data: [string range $out end-600 end]" }
    return [read_data $file]
}
# wrdata with a single scale and names: header, then rows.  Times in ns.
proc read_data {file} {
    set f [open $file]; set hdr [gets $f]; set body [read $f]; close $f
    set names [lrange $hdr 0 end]
    set n [llength $names]
    set cols [lrepeat $n {}]
    set all [regexp -all -inline {\S+} $body]
    set rows [expr {[llength $all] / $n}]
    set D {}
    for {set c 0} {$c < $n} {incr c} {
        set l {}
        for {set i $c} {$i < [llength $all]} {incr i $n} { lappend l [lindex $all $i] }
        if {$c == 0} { set l [lmap v $l {expr {$v * 1e9}}] }
        dict set D [string tolower [lindex $names $c]] $l
    }
    return $D
}

# ---- measurements on (t, y) lists -------------------------------------------------------------
# Crossing of `level` in direction r|f after time t0 (before t1): first or last; "" if none.
proc cross {t y level dir t0 {t1 1e300} {which first}} {
    set res ""
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
        if {$tb < $t0} continue
        if {$ta > $t1} break
        set ya [lindex $y [expr {$i-1}]]; set yb [lindex $y $i]
        if {($dir eq "r" && $ya < $level && $yb >= $level) || ($dir eq "f" && $ya > $level && $yb <= $level)} {
            set tc [expr {$ta + ($level - $ya) * ($tb - $ta) / ($yb - $ya)}]
            if {$tc < $t0 || $tc > $t1} continue
            set res $tc
            if {$which eq "first"} { return $res }
        }
    }
    return $res
}
proc value_at {t y t0} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $t $i] >= $t0} {
            set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
            set ya [lindex $y [expr {$i-1}]]; set yb [lindex $y $i]
            if {$tb == $ta} { return $yb }
            return [expr {$ya + ($yb - $ya) * ($t0 - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $y end]
}
# Integral of y over [t0, t1] (trapezoids, ends interpolated); t in ns -> y*ns.
proc integ {t y t0 t1} {
    set s 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
        if {$tb <= $t0} continue
        if {$ta >= $t1} break
        set ya [lindex $y [expr {$i-1}]]; set yb [lindex $y $i]
        set a [expr {max($ta, $t0)}]; set b [expr {min($tb, $t1)}]
        if {$tb == $ta} continue
        set yA [expr {$ya + ($yb - $ya) * ($a - $ta) / ($tb - $ta)}]
        set yB [expr {$ya + ($yb - $ya) * ($b - $ta) / ($tb - $ta)}]
        set s [expr {$s + ($yA + $yB) / 2.0 * ($b - $a)}]
    }
    return $s
}
proc minmax {t y t0 t1} {
    set lo 1e300; set hi -1e300
    foreach a $t b $y { if {$a >= $t0 && $a <= $t1} { set lo [expr {min($lo, $b)}]; set hi [expr {max($hi, $b)}] } }
    return [list $lo $hi]
}
# Output edge after t0: delay (50 %) from tref, 20-80 % transition; first or last crossing.
proc edge {D k dir tref t0 t1 {which first}} {
    global vdd hv
    set t [dict get $D time$k]; set y [dict get $D v(q$k)]
    set t50 [cross $t $y $hv $dir $t0 $t1 $which]
    if {$t50 eq ""} { return {} }
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    if {$dir eq "r"} {
        set a [cross $t $y $lo r [expr {$t0}] $t50 last]; set b [cross $t $y $hi r $t50 $t1 first]
    } else {
        set a [cross $t $y $hi f [expr {$t0}] $t50 last]; set b [cross $t $y $lo f $t50 $t1 first]
    }
    if {$a eq "" || $b eq ""} { return [list [expr {$t50 - $tref}] ""] }
    return [list [expr {$t50 - $tref}] [expr {$b - $a}]]
}
# Energy (pJ) drawn from VPWR by slot k over [t0, t1] less the leakage current of the
# window's last tenth; the charge (pC) through an input source too.
proc energy {D k t0 t1} {
    global vdd
    set t [dict get $D time$k]; set i [dict get $D i(vp$k)]
    set tl [expr {$t1 - 0.1 * ($t1 - $t0)}]
    set il [expr {[integ $t $i $tl $t1] / ($t1 - $tl)}]
    # A*ns*V = nJ -> pJ
    return [expr {$vdd * ([integ $t $i $t0 $t1] - $il * ($t1 - $t0)) * 1e3}]
}
proc charge {D k x t0 t1} {
    set t [dict get $D time$k]; set i [dict get $D i(v$x$k)]
    return [expr {abs([integ $t $i $t0 $t1]) * 1e3}]   ;# A*ns = nC -> pC
}
proc final_high {D k t1} { expr {[value_at [dict get $D time$k] [dict get $D v(q$k)] $t1] > $::hv} }

set t_start [clock milliseconds]
set fails {}
proc fail {msg} { lappend ::fails $msg }
proc stop_failed {} {
    global fails outdir cell corner sp
    if {![llength $fails]} return
    set f [open $outdir/$cell.fail w]; puts $f [join $fails \n]; close $f
    puts stderr "char: $cell does not work at $corner: [lindex $fails 0][expr {[llength $fails] > 1 ? " (and [expr {[llength $fails]-1}] more)" : ""}]"
    catch {puts $sp quit; close $sp}
    exit 0
}

# ============ 1. CLK->Q tables: one transient per clock slew, a slot per load ============
# CLK rises at E1 (D=0: Q=0), E2 (D rose in the low phase before: Q rises), E3 (D fell: Q
# falls), E4 (D=0, Q stays: the CLK pin's own energy); each high for H.  D's slew is the
# clock's, so the same runs give D's pin energy and capacitance over its slew.
set H0 [expr {4.0 * [lindex $slews end]}]
proc clkq_slots {i H} {
    global loads slews
    set sc [lindex $slews $i]; set rc [ramp $sc]
    set E1 [expr {$rc}]
    set E [list $E1 [expr {$E1 + 2*$H}] [expr {$E1 + 4*$H}] [expr {$E1 + 6*$H}]]
    set ce {}
    foreach e $E { lappend ce [list $e 1] [list [expr {$e + $H}] 0] }
    set de [list [list [expr {[lindex $E 0] + 1.5*$H}] 1] [list [expr {[lindex $E 1] + 1.5*$H}] 0]]
    set st [dict create c [dict create v0 0 edges $ce slew $sc] d [dict create v0 0 edges $de slew $sc]]
    set sl {}
    foreach l $loads { lappend sl [list $st $l] }
    return [list $sl $E [expr {[lindex $E 3] + 2*$H}]]
}
# tmaxes: the time-step cap of each load's run (ns)
proc clkq_row {i H tmaxes {js ""}} {
    global nl slews vdd loads
    lassign [clkq_slots $i $H] sl E tend
    if {$js eq ""} { set js [lsearch -all $loads *] }
    set D [transient [lmap j $js {concat [lindex $sl $j] [lindex $tmaxes $j]}] $tend 0]
    set rc [ramp [lindex $slews $i]]
    lassign $E E1 E2 E3 E4
    set row {}
    set k 0
    foreach j $js {
        set r [edge $D $k r $E2 [expr {$E2 - $rc/2}] [expr {$E2 + $H}]]
        set f [edge $D $k f $E3 [expr {$E3 - $rc/2}] [expr {$E3 + $H}]]
        set ok [expr {[llength $r] == 2 && [llength $f] == 2 && [lindex $r 1] ne "" && [lindex $f 1] ne ""}]
        # settled: Q at the rail before the next edge
        set qa [value_at [dict get $D time$k] [dict get $D v(q$k)] [expr {$E3 - $rc}]]
        set qb [value_at [dict get $D time$k] [dict get $D v(q$k)] [expr {$E4 - $rc}]]
        set settled [expr {$qa > 0.98 * $vdd && $qb < 0.02 * $vdd}]
        set w [list [expr {$E2 - $rc/2}] [expr {$E2 + $H - $rc/2}] [expr {$E3 - $rc/2}] [expr {$E3 + $H - $rc/2}] \
                    [expr {$E4 - $rc/2}] [expr {$E4 + $H - $rc/2}] [expr {$E4 + $H - $rc/2}] [expr {$E4 + 2*$H - $rc/2}] \
                    [expr {$E1 + 1.5*$H - $rc/2}] [expr {$E2 - $rc/2}] [expr {$E2 + 1.5*$H - $rc/2}] [expr {$E3 - $rc/2}]]
        lassign $w a0 a1 b0 b1 c0 c1 d0 d1 e0 e1 g0 g1
        lappend row [dict create ok $ok settled $settled rise $r fall $f \
            e_qr [energy $D $k $a0 $a1] e_qf [energy $D $k $b0 $b1] e_ckr [energy $D $k $c0 $c1] e_ckf [energy $D $k $d0 $d1] \
            e_dr [energy $D $k $e0 $e1] e_df [energy $D $k $g0 $g1] \
            q_ckr [charge $D $k c $c0 $c1] q_ckf [charge $D $k c $d0 $d1] q_dr [charge $D $k d $e0 $e1] q_df [charge $D $k d $g0 $g1]]
        incr k
    }
    return $row
}
# the smaller of a row entry's rise and fall delays
proc dsmall {y} { expr {min([lindex [dict get $y rise] 0], [lindex [dict get $y fall] 0])} }
proc dlarge {y} { expr {max([lindex [dict get $y rise] 0] + [lindex [dict get $y rise] 1], [lindex [dict get $y fall] 0] + [lindex [dict get $y fall] 1])} }
# Each run's time step is capped at step_fraction of its own smaller delay: from the row
# above at the same load, and for the first row from a scout run at the lightest and the
# heaviest load (coarse step), interpolated in load.  H, the half period, is long enough
# that Q settles to the rail (checked; tripled until it does).
set CQ {}
set H [expr {4.0 * [lindex $slews end]}]
set sf $::hamsffchar::step_fraction
for {set tries 0} {1} {incr tries} {
    set scout [clkq_row 0 $H [lrepeat $nl [expr {$H / 100.0}]] [list 0 [expr {$nl - 1}]]]
    if {![llength [lsearch -all -exact [lmap x $scout {expr {[dict get $x ok] && [dict get $x settled]}}] 0]]} break
    if {$tries >= 2} { fail "CLK->Q at slew [lindex $slews 0]: Q did not switch or settle (scout run)"; stop_failed }
    set H [expr {3 * $H}]
}
set d0 [dsmall [lindex $scout 0]]; set d1 [dsmall [lindex $scout 1]]
set l0 [lindex $loads 0]; set l1 [lindex $loads end]
set tms [lmap l $loads {expr {$sf * ($d0 + ($d1 - $d0) * ($l - $l0) / ($l1 - $l0))}}]
for {set i 0} {$i < $ns} {incr i} {
    if {$i > 0} {
        # this row's half period from the previous row's slowest edge
        set prev [dict get $CQ row[expr {$i-1}]]
        set dp 0; foreach y $prev { set dp [expr {max($dp, [dlarge $y])}] }
        set H [expr {1.5 * [ramp [lindex $slews $i]] + 4.0 * $dp}]
        set tms [lmap y $prev {expr {$sf * [dsmall $y]}}]
    }
    for {set tries 0} {1} {incr tries} {
        set row [clkq_row $i $H $tms]
        set bad [lsearch -all -exact [lmap x $row {expr {[dict get $x ok] && [dict get $x settled]}}] 0]
        if {![llength $bad]} break
        if {$tries >= 2} { fail "CLK->Q at slew [lindex $slews $i]: Q did not switch or settle (loads [lmap b $bad {lindex $loads $b}])"; stop_failed }
        set H [expr {3 * $H}]
    }
    set dmaxrow [expr {max([lindex [dict get [lindex $row end] rise] 0], [lindex [dict get [lindex $row end] fall] 0])}]
    dict set CQ dmaxrow$i $dmaxrow
    dict set CQ row$i $row
    dict set CQ Hrow$i $H
}
dict set CQ H $H
# reference delays for the searches: middle load, per clock slew
set dmin 1e300; set dmax 0; set trmax 0
for {set i 0} {$i < $ns} {incr i} {
    set x [lindex [dict get $CQ row$i] $lmid]
    set ref_r($i) [lindex [dict get $x rise] 0]; set ref_f($i) [lindex [dict get $x fall] 0]
    set tr_r($i) [lindex [dict get $x rise] 1]; set tr_f($i) [lindex [dict get $x fall] 1]
    foreach y [dict get $CQ row$i] {
        foreach d {rise fall} {
            set dmin [expr {min($dmin, [lindex [dict get $y $d] 0])}]; set dmax [expr {max($dmax, [lindex [dict get $y $d] 0])}]
            set trmax [expr {max($trmax, [lindex [dict get $y $d] 1])}]
        }
    }
}
# search resolution: a fraction of the CLK->Q (the smaller of rise and fall, middle load) at
# the constraint's related-pin slew index
foreach i $cidx { set res_at($i) [expr {$::hamsffchar::resolution * min($ref_r($i), $ref_f($i))}] }
set res [tcl::mathfunc::min {*}[lmap i $cidx {set res_at($i)}]]
set tstep_tab [expr {$::hamsffchar::step_fraction * $dmin}]

# ============ 2. async->Q tables ============
# RESET_B (Q=1 first): falls at A1 (Q falls: the clear arc), rises at A2 (pin energy), falls at
# A3 with Q already 0 (pin energy), rises at A4.  SET_B (Q=0 first): falls at A1 (Q rises),
# rises at A2, falls at A3; with RESET_B: RESET_B falls at A3+H (both low), SET_B rises at A4
# (Q falls: the preset arc's cell_fall), RESET_B rises at A4+H.
set AS {}
set async {}
if {$has_r} { lappend async r }
if {$has_s} { lappend async s }
proc async_slots {x i H} {
    global loads slews smid has_r
    set sa [lindex $slews $i]; set sc [lindex $slews $smid]
    set rc [ramp $sc]
    set E1 [expr {$rc}]
    set A1 [expr {$E1 + 2*$H}]; set A2 [expr {$A1 + 2*$H}]; set A3 [expr {$A2 + 2*$H}]; set A4 [expr {$A3 + 2*$H}]
    set st [dict create c [dict create v0 0 edges [list [list $E1 1] [list [expr {$E1 + $H}] 0]] slew $sc]]
    dict set st d [dict create v0 [expr {$x eq "r" ? 1 : 0}] edges {} slew $sc]
    dict set st $x [dict create v0 1 edges [list [list $A1 0] [list $A2 1] [list $A3 0] [list $A4 1]] slew $sa]
    if {$x eq "s" && $has_r} { dict set st r [dict create v0 1 edges [list [list [expr {$A3 + $H}] 0] [list [expr {$A4 + $H}] 1]] slew $sc] }
    set sl {}
    foreach l $loads { lappend sl [list $st $l] }
    return [list $sl [list $A1 $A2 $A3 $A4] [expr {$A4 + 2*$H}]]
}
# the smaller delay of an async row entry (the b arc: SET_B's release with RESET_B low)
proc async_small {y} {
    set d [lindex [dict get $y a] 0]
    if {[llength [dict get $y b]]} { set d [expr {min($d, [lindex [dict get $y b] 0])}] }
    return $d
}
foreach x $async {
    # time-step caps: the first row from CLK->Q at each load, then each row from the one above;
    # a row whose own delays ask for a step under half the cap it ran with is run again
    set tms [lmap y [dict get $CQ row0] {expr {$sf * [dsmall $y]}}]
    for {set i 0} {$i < $ns} {incr i} {
        set H [expr {max([dict get $CQ Hrow$i], [dict get $CQ Hrow$smid])}]
        set tries 0
        set refined 0
        while {1} {
            lassign [async_slots $x $i $H] sl A tend
            lassign $A A1 A2 A3 A4
            set ra [ramp [lindex $slews $i]]
            set D [transient [lmap s $sl tm $tms {concat $s $tm}] $tend 0]
            set row {}; set bad {}
            for {set j 0} {$j < $nl} {incr j} {
                set t [dict get $D time$j]; set q [dict get $D v(q$j)]
                if {$x eq "r"} {
                    # first crossing: a later glitch of Q cannot become the table value
                    set a [edge $D $j f $A1 [expr {$A1 - $ra/2}] [expr {$A2 - $ra/2}] first]
                    set b {}
                    set ok [expr {[llength $a] == 2 && [lindex $a 1] ne "" && [value_at $t $q [expr {$A2 - $ra/2}]] < 0.02 * $vdd && [value_at $t $q [expr {$A1 - $ra/2}]] > 0.98 * $vdd}]
                } else {
                    set a [edge $D $j r $A1 [expr {$A1 - $ra/2}] [expr {$A2 - $ra/2}] first]
                    set ok [expr {[llength $a] == 2 && [lindex $a 1] ne "" && [value_at $t $q [expr {$A2 - $ra/2}]] > 0.98 * $vdd}]
                    set b {}
                    if {$has_r} {
                        set b [edge $D $j f $A4 [expr {$A4 - $ra/2}] [expr {$A4 + $H}] first]
                        set ok [expr {$ok && [llength $b] == 2 && [lindex $b 1] ne "" && [value_at $t $q [expr {$A4 + $H}]] < 0.02 * $vdd}]
                    }
                }
                if {!$ok} { lappend bad $j }
                lappend row [dict create a $a b $b e_a [energy $D $j [expr {$A1 - $ra/2}] [expr {$A2 - $ra/2}]] \
                    e_pr [energy $D $j [expr {$A2 - $ra/2}] [expr {$A3 - $ra/2}]] e_pf [energy $D $j [expr {$A3 - $ra/2}] [expr {$A3 + $H - $ra}]] \
                    e_b [expr {$x eq "s" && $has_r ? [energy $D $j [expr {$A4 - $ra/2}] [expr {$A4 + $H - $ra}]] : 0}] \
                    q_pr [charge $D $j $x [expr {$A2 - $ra/2}] [expr {$A3 - $ra/2}]] q_pf [charge $D $j $x [expr {$A3 - $ra/2}] [expr {$A3 + $H - $ra}]]]
            }
            if {![llength $bad]} {
                set want [lmap y $row {expr {$sf * [async_small $y]}}]
                set coarse 0
                foreach w $want tm $tms { if {$w < 0.5 * $tm} { set coarse 1 } }
                set tms $want
                if {!$coarse || $refined} break
                set refined 1
                continue
            }
            if {[incr tries] > 2} { fail "[expr {$x eq "r" ? "RESET_B" : "SET_B"}]->Q at slew [lindex $slews $i]: Q did not switch or settle"; stop_failed }
            set H [expr {3 * $H}]
        }
        dict set AS $x row$i $row
    }
    for {set i 0} {$i < $ns} {incr i} {
        set y [lindex [dict get $AS $x row$i] $lmid]
        set aref($x,$i) [lindex [dict get $y a] 0]; set atr($x,$i) [lindex [dict get $y a] 1]
        if {$x eq "s" && $has_r} { set bref($i) [lindex [dict get $y b] 0]; set btr($i) [lindex [dict get $y b] 1] }
    }
}

# ============ 3. constraint searches ============
# A search: key, kind, slews, window {lo hi}, limit (delay) or "", builder of a slot at x.
# Larger x always passes.  Each evaluation returns {pass metric}; metric = delay - limit
# where a delay was measured (the secant uses it), else "".
set searches {}
proc add_search {key kind args} {
    dict set ::searches $key [dict merge [dict create kind $kind pts {} done 0 at_min 0 grow 0 reftries 0] $args]
}
# slot stimulus and its evaluation for one search at x.  Returns {stim tend checkproc-args}.
proc margin {} { expr {2.0 * ($::dmax + $::trmax)} }
# a search's own settling time: twice its reference delay plus transition
proc build {s x} {
    global slews smid has_r has_s
    set kind [dict get $s kind]
    set sc [lindex $slews [dict get $s ci]]; set rc [ramp $sc]
    set so [dict get $s so]; set ro [ramp $so]   ;# the other (constrained) pin's slew
    # the search's settling time plus room for every ramp next to it
    set S [expr {[dict get $s S] + 1.5 * ($rc + $ro + [ramp [lindex $slews $smid]])}]
    set lim [dict get $s lim]
    switch -- $kind {
        setup {
            set dir [dict get $s dir]; set d0 [expr {$dir eq "r" ? 0 : 1}]
            set E1 $rc; set E2 [expr {$E1 + $S + $rc + max($x, 0) + $ro}]
            set st [dict create c [dict create v0 0 edges [list [list $E1 1] [list [expr {($E1 + $E2)/2}] 0] [list $E2 1]] slew $sc] \
                                d [dict create v0 $d0 edges [list [list [expr {$E2 - $x}] [expr {1 - $d0}]]] slew $so]]
            return [list $st $E2 [expr {$E2 + max(0, -$x) + $ro + $S}] $dir [expr {$E2 - $rc/2}]]
        }
        hold {
            # hold of a rising D: 0 captured (Q falls from 1), D rises x after the edge
            set dir [dict get $s dir]; set d1 [expr {$dir eq "r" ? 0 : 1}]
            set E1 $rc; set Dp [expr {$E1 + $S}]
            set E2 [expr {$Dp + $ro + $S + max(0, -$x) + $rc}]
            set st [dict create c [dict create v0 0 edges [list [list $E1 1] [list [expr {$Dp + $ro}] 0] [list $E2 1]] slew $sc] \
                                d [dict create v0 [expr {1 - $d1}] edges [list [list $Dp $d1] [list [expr {$E2 + $x}] [expr {1 - $d1}]]] slew $so]]
            return [list $st $E2 [expr {$E2 + max(0, $x) + $ro + $S}] [expr {$d1 ? "r" : "f"}] [expr {$E2 - $rc/2}]]
        }
        recovery - removal {
            # pin asserted from the start, released x before (recovery) / after (removal) the edge
            set p [dict get $s pin]; set qa [expr {$p eq "s"}]
            set tx [expr {$kind eq "recovery" ? -$x : $x}]
            set E2 [expr {$S + $ro + max(0, -$tx) + $rc}]
            set st [dict create c [dict create v0 0 edges [list [list $E2 1]] slew $sc] d [dict create v0 [expr {1 - $qa}] edges {} slew $sc] \
                                $p [dict create v0 0 edges [list [list [expr {$E2 + $tx}] 1]] slew $so]]
            return [list $st $E2 [expr {$E2 + max(0, $tx) + $ro + $S}] [expr {$qa ? "f" : "r"}] [expr {$E2 - $rc/2}]]
        }
        nonseq_a - nonseq_b {
            # both asserted (Q=1).  a: RESET_B released x before SET_B (Q must stay 1);
            # b: RESET_B released x after SET_B (Q must fall to 0).  ci: SET_B slew, so: RESET_B slew
            set Ts [expr {$S + $ro + $rc + ($kind eq "nonseq_a" ? max(0, $x) : 0)}]
            set Tr [expr {$kind eq "nonseq_a" ? $Ts - $x : $Ts + $x}]
            set st [dict create s [dict create v0 0 edges [list [list $Ts 1]] slew $sc] r [dict create v0 0 edges [list [list $Tr 1]] slew $so]]
            return [list $st $Ts [expr {max($Ts, $Tr) + $ro + $rc + $S}] [expr {$kind eq "nonseq_a" ? "stay1" : "f"}] [expr {min($Ts - $rc/2, $Tr - $ro/2)}]]
        }
        mpw_high - mpw_low {
            set dir [dict get $s dir]; set d0 [expr {$dir eq "r" ? 0 : 1}]
            set E1 $rc; set Dp [expr {$E1 + $S}]
            if {$kind eq "mpw_high"} {
                set E2 [expr {$Dp + $S + $rc}]
                set ce [list [list $E1 1] [list [expr {$Dp - $S/2}] 0] [list $E2 1] [list [expr {$E2 + $x}] 0]]
            } else {
                # CLK stays high from E1; D changes; CLK low for x before E2
                set E2 [expr {$Dp + $S + $x + $rc}]
                set ce [list [list $E1 1] [list [expr {$E2 - $x}] 0] [list $E2 1]]
            }
            set st [dict create c [dict create v0 0 edges $ce slew $sc] d [dict create v0 $d0 edges [list [list $Dp [expr {1 - $d0}]]] slew $sc]]
            return [list $st $E2 [expr {$E2 + $x + $rc + $S}] $dir [expr {$E2 - $rc/2}]]
        }
        mpw_async {
            # Q at the other level (clocked in), pin low for x
            set p [dict get $s pin]; set qa [expr {$p eq "s"}]
            set sm [lindex $slews $smid]; set rm [ramp $sm]
            # the clocking-in pulse: long enough for CLK->Q and its own ramps, however short
            # this pin's own arc (S) is
            set Hc [expr {max($S, [margin] + $rm)}]
            set E1 $rm; set Ta [expr {$E1 + 2 * $Hc + $rc}]
            set st [dict create c [dict create v0 0 edges [list [list $E1 1] [list [expr {$E1 + $Hc}] 0]] slew $sm] \
                                d [dict create v0 [expr {1 - $qa}] edges {} slew $sm] \
                                $p [dict create v0 1 edges [list [list $Ta 0] [list [expr {$Ta + $x}] 1]] slew $sc]]
            return [list $st $Ta [expr {$Ta + $x + $rc + $S}] [expr {$qa ? "r" : "f"}] [expr {$Ta - $rc/2}]]
        }
    }
}
# pass/fail and metric of slot k
proc judge {D k s tref tend dir t0} {
    global hv
    set t [dict get $D time$k]; set q [dict get $D v(q$k)]
    set lim [dict get $s lim]
    if {$dir in {stay0 stay1} || [dict get $s kind] eq "removal"} {
        # Q must stay within 10 % of VDD of where it was after t0.  A 50 % threshold is
        # reached only through the slave's metastable hold near the boundary, whose outcome
        # moved with the time step (measured: removal at 0.5 V by 10 resolutions); 10 % comes
        # before it, so it is well conditioned and on the safe side.
        set lev [expr {$dir eq "stay1" ? 1 : $dir eq "stay0" ? 0 : [dict get $s pin] eq "s"}]
        lassign [minmax $t $q $t0 $tend] lo hi
        set ok [expr {$lev ? $lo > 0.9 * $::vdd : $hi < 0.1 * $::vdd}]
        return [list $ok "" ""]
    }
    set tc [cross $t $q $hv $dir $t0 $tend last]
    set fin [value_at $t $q $tend]
    set right [expr {$dir eq "r" ? $fin > $hv : $fin < $hv}]
    if {$tc eq "" || !$right} { return [list 0 "" ""] }
    set dl [expr {$tc - $tref}]
    return [list [expr {$dl > 0 && $dl <= $lim}] [expr {$dl - $lim}] $dl]
}
# g of a search point (see next_points): 0 for no capture, "" on the plateau
proc gval {f po} {
    if {$f eq ""} { return 0.0 }
    if {$f + $po <= 0.05 * $po} { return "" }
    return [expr {1.0 / ($f + $po)}]
}
# the value of a search at table position (pi, pj) ("" if none), the ramp at position i
proc v {pre pi pj} {
    set k [expr {$pj eq "" ? "${pre}_[lindex $::cidx $pi]" : "${pre}_[lindex $::cidx $pi]_[lindex $::cidx $pj]"}]
    if {![dict exists $::searches $k value]} { return "" }
    return [dict get $::searches $k value]
}
proc r {i} { ramp [lindex $::slews [lindex $::cidx $i]] }
# The starting window of a search: around the value its neighbouring table points predict
# (done before it: see `deps`), else its own wide window.  Neighbours in both directions:
# bilinear; two along one direction: their slope, half to all of it; one: the observed shift
# of a neighbour, at most 0.21 x the change of the input ramps, and 0.1 x on average.
proc start_window {key} {
    global searches
    set s [dict get $searches $key]
    set res [dict get $s res]
    set ws [dict get $s win]
    if {![dict exists $s pos]} { return $ws }
    lassign [dict get $s pos] pre pi pj
    set h [expr {4 * $res}]
    if {$pj ne "" && $pi > 0 && $pj > 0} {
        set a [v $pre [expr {$pi-1}] $pj]; set b [v $pre $pi [expr {$pj-1}]]; set c [v $pre [expr {$pi-1}] [expr {$pj-1}]]
        if {$a ne "" && $b ne "" && $c ne ""} {
            # the two neighbours' own changes bound how far off the bilinear guess may be
            set x [expr {$a + $b - $c}]; set e [expr {$h + 0.5 * (abs($a - $c) + abs($b - $c))}]
            return [list [expr {$x - $e}] [expr {$x + $e}]]
        }
    }
    # along one direction: j if it has a predecessor, else i
    if {$pj ne "" && $pj > 0} { set dir j; set n $pj } elseif {$pi > 0} { set dir i; set n $pi } else { return $ws }
    set at [lmap m [list [expr {$n-1}] [expr {$n-2}]] {
        if {$m < 0} { set m "" } elseif {$dir eq "j"} { v $pre $pi $m } else { v $pre $m $pj }
    }]
    lassign $at v1 v2
    if {$v1 eq ""} { return $ws }
    set dr [expr {[r $n] - [r [expr {$n-1}]]}]
    if {$v2 ne ""} {
        set shift [expr {($v1 - $v2) / ([r [expr {$n-1}]] - [r [expr {$n-2}]]) * $dr}]
        set lo [expr {$v1 + min(0, $shift) - $h}]; set hi [expr {$v1 + max(0, $shift) + $h}]
    } else {
        set lo [expr {$v1 - 0.21 * $dr - $h}]; set hi [expr {$v1 + 0.21 * $dr + $h}]
    }
    return [list $lo $hi]
}
# Points to evaluate next for a search (x values); marks it done when bracketed to res.
# Larger x passes.  The window's ends are assumed (fail at lo, pass at hi) until a point
# says otherwise: bisection starts in the middle, and an end is simulated only when the
# bracket has shrunk to it (then a wrong assumption widens the window).
proc next_points {key} {
    global searches
    set s [dict get $searches $key]
    set res [dict get $s res]
    foreach d [dict get $s deps] { if {![dict get $searches $d done]} { return {} } }
    if {![dict exists $s started]} {
        set w [start_window $key]
        if {[dict exists $s xmin]} { lset w 0 [expr {max([lindex $w 0], [dict get $s xmin])}]; lset w 1 [expr {max([lindex $w 1], [lindex $w 0] + 2 * $res)}] }
        dict set searches $key full [dict get $s win]
        dict set searches $key win $w
        dict set searches $key started 1
        set s [dict get $searches $key]
    }
    if {[dict exists $s noref]} { return FAIL }
    if {[dict get $s lim] ne "" && ![dict exists $s sref]} {
        # first the reference run at the far end of the search's full window
        dict set searches $key sref 1
        dict set searches $key reffing 1
        return [list [lindex [dict get $s full] 1]]
    }
    lassign [dict get $s win] lo hi
    set pts [lsort -real -index 0 [dict get $s pts]]
    # bracket: smallest passing point, largest failing point below it; the window's ends stand in
    set b [list $hi 1 "" assumed]
    foreach p $pts { if {[lindex $p 1]} { set b $p; break } }
    set a [list $lo 0 "" assumed]
    foreach p $pts { if {[lindex $p 0] < [lindex $b 0] && ![lindex $p 1]} { set a $p } }
    lassign $a xa - fa; lassign $b xb - fb
    set w [expr {$xb - $xa}]
    if {[lindex $b 3] eq "assumed" && [llength $pts] && [lindex $pts end 0] >= $hi - 1e-12} {
        # hi was simulated and failed: widen upwards, first to the search's own full window
        if {[dict get $s grow] >= 6} { return FAIL }
        dict set searches $key grow [expr {[dict get $s grow] + 1}]
        set nhi [expr {max($hi + 2 * ($hi - $lo), [lindex [dict get $s full] 1])}]
        dict set searches $key win [list $hi $nhi]
        return [list $nhi]
    }
    if {[lindex $a 3] eq "assumed" && [llength $pts] && [lindex $pts 0 0] <= $lo + 1e-12} {
        # lo was simulated and passed: widen downwards (a pulse width stops at its minimum)
        if {[dict exists $s xmin] && $lo <= [dict get $s xmin] + 1e-12} {
            dict set searches $key done 1; dict set searches $key value $lo; dict set searches $key at_min 1; return {}
        }
        if {[dict get $s grow] >= 6} { return FAIL }
        dict set searches $key grow [expr {[dict get $s grow] + 1}]
        set nlo [expr {min($lo - 2 * ($hi - $lo), [lindex [dict get $s full] 0])}]
        if {[dict exists $s xmin]} { set nlo [expr {max($nlo, [dict get $s xmin])}] }
        dict set searches $key win [list $nlo $hi]
        return [list $nlo]
    }
    # two points on one side: the prediction may be off, so the assumed end is simulated now
    if {[llength $pts] >= 2 && [lindex $b 3] eq "assumed"} { return [list $xb] }
    if {[llength $pts] >= 2 && [lindex $a 3] eq "assumed"} { return [list $xa] }
    if {$w <= $res} {
        # an assumed end inside the final bracket is simulated before the search ends
        if {[lindex $b 3] eq "assumed"} { return [list $xb] }
        if {[lindex $a 3] eq "assumed"} { return [list $xa] }
        dict set searches $key done 1; dict set searches $key value $xb; dict set searches $key bracket $w; return {}
    }
    # Interpolate in g = 1 / (delay - ref): near the edge the delay grows like 1 / (x - x0),
    # so g is close to linear in x, and a point that failed to capture has g = 0.  The target
    # is the push-out limit, g* = 1 / (pushout * ref).  Used only between two simulated points
    # with a usable delay (a passing point on the plateau, within 0.5 % of ref, is not).
    set xs ""
    # a step that cut the bracket by less than 40 % is followed by a bisection
    set wprev [expr {[dict exists $s wprev] ? [dict get $s wprev] : 1e300}]
    dict set searches $key wprev $w
    if {$w > 0.6 * $wprev} { return [list [expr {$xa + $w / 2}]] }
    if {[dict get $s lim] ne "" && [lindex $a 3] ne "assumed" && [lindex $b 3] ne "assumed"} {
        set po [expr {$::pushout * [dict get $s ref]}]
        set ga [gval $fa $po]; set gb [gval $fb $po]
        if {$ga ne "" && $gb ne "" && $gb > 1.0 / $po} { set xs [expr {$xa + (1.0 / $po - $ga) / ($gb - $ga) * $w}] }
    }
    if {$xs ne "" && $w <= 6 * $res} {
        # near the end: two points 0.9 res apart around the estimate
        set hh [expr {0.45 * $res}]
        return [list [expr {max($xa + 0.01 * $w, $xs - $hh)}] [expr {min($xb - 0.01 * $w, $xs + $hh)}]]
    }
    if {$xs ne ""} { return [list [expr {min(max($xs, $xa + 0.25 * $w), $xb - 0.25 * $w)}]] }
    return [list [expr {$xa + $w / 2}]]
}
proc run_searches {} {
    global searches NS res
    set iter 0
    while {1} {
        set todo {}
        foreach key [dict keys $searches] {
            if {[dict get $searches $key done]} continue
            set np [next_points $key]
            if {$np eq "FAIL"} { fail "$key: no pass/fail bracket found (window [dict get $searches $key win])"; dict set searches $key done 1; continue }
            foreach x $np { lappend todo [list $key $x] }
        }
        if {![llength $todo]} break
        if {[incr iter] > 100} { fail "searches did not converge"; break }
        for {set b 0} {$b < [llength $todo]} {incr b $NS} {
            set batch [lrange $todo $b [expr {$b + $NS - 1}]]
            set slots {}; set info {}; set tend 0; set dl 0
            foreach it $batch {
                lassign $it key x
                set s [dict get $searches $key]
                set bl [build $s $x]
                lappend slots [list [lindex $bl 0] [lindex $::loads $::lmid]]
                lappend info $bl
                set tend [expr {max($tend, [lindex $bl 2])}]
                set dl [expr {max($dl, [dict get $s ref])}]
            }
            if {[catch {transient $slots $tend [expr {$::hamsffchar::search_step_fraction * $dl}]} D]} { error "search $batch ([dict remove [dict get $searches [lindex $batch 0 0]] pts]; [dict get $searches [lindex $batch 0 0] pts]): $D" }
            set k 0
            foreach it $batch bl $info {
                lassign $it key x
                lassign $bl st tref te dir t0
                lassign [judge $D $k [dict get $searches $key] $tref $tend $dir $t0] ok m dl
                set s [dict get $searches $key]
                if {[dict exists $s reffing]} {
                    # the reference run: the delay with the data far from the edge, in this
                    # search's own stimulus, sets the push-out limit
                    dict unset s reffing
                    if {($dl eq "" || $dl <= 0) && [dict get $s reftries] < 3} {
                        # Q did not switch at the far end (a pulse width may need more than
                        # twice its arc): three times as far, up to three times
                        dict incr s reftries
                        lassign [dict get $s full] flo fhi
                        dict set s full [list $flo [expr {$flo + 3 * ($fhi - $flo)}]]
                        dict unset s sref
                    } elseif {$dl eq "" || $dl <= 0} {
                        dict set s noref 1
                    } else {
                        dict set s ref $dl
                        dict set s lim [expr {(1 + $::pushout) * $dl}]
                    }
                    # kept apart from the search's points: it is outside the predicted window
                    dict set s refpt [list $x $dl]
                } else {
                    dict lappend s pts [list $x $ok $m]
                }
                dict set searches $key $s
                incr k
            }
        }
    }
    return $iter
}
# the searches of this cell
foreach i $cidx {
    set sc [lindex $slews $i]
    foreach j $cidx {
        set so [lindex $slews $j]
        foreach dir {r f} {
            set W [expr {[ramp $sc] + [ramp $so]}]
            set rq [set ref_$dir\($i)]
            add_search setup_${dir}_${i}_$j setup ref $rq S [expr {2 * ($rq + [set tr_$dir\($i)])}] ci $i so $so dir $dir lim [expr {(1 + $pushout) * $rq}] win [list [expr {-($rq + $W) / 2}] [expr {$rq + $W / 2}]]
            set oq [expr {$dir eq "r" ? $ref_f($i) : $ref_r($i)}]
            add_search hold_${dir}_${i}_$j hold ref $oq S [expr {2 * ($oq + [expr {$dir eq "r" ? $tr_f($i) : $tr_r($i)}])}] ci $i so $so dir $dir lim [expr {(1 + $pushout) * $oq}] win [list [expr {-($oq + $W) / 2}] [expr {$oq + $W / 2}]]
        }
        foreach p $async {
            set qd [expr {$p eq "s" ? "f" : "r"}]
            set rq [set ref_$qd\($i)]
            set W [expr {[ramp $sc] + [ramp $so]}]
            add_search rec_${p}_${i}_$j recovery ref $rq S [expr {2 * ($rq + [set tr_$qd\($i)])}] ci $i so $so pin $p lim [expr {(1 + $pushout) * $rq}] win [list [expr {-($rq + $W) / 2}] [expr {$rq + $W / 2}]]
            add_search rem_${p}_${i}_$j removal ref $rq S [expr {2 * ($rq + [set tr_$qd\($i)])}] ci $i so $so pin $p lim "" win [list [expr {-($rq + $W) / 2}] [expr {$rq + $W / 2}]]
        }
        if {$has_s && $has_r} {
            # i: SET_B slew index, j: RESET_B slew index
            set W [expr {[ramp $sc] + [ramp $so]}]
            add_search nsa_${i}_$j nonseq_a ref $bref($i) S [expr {2 * ($bref($i) + $btr($i))}] ci $i so $so lim "" win [list [expr {-($bref($i) + $W) / 2}] [expr {$bref($i) + $W / 2}]]
            add_search nsb_${i}_$j nonseq_b ref $bref($i) S [expr {2 * ($bref($i) + $btr($i))}] ci $i so $so lim [expr {(1 + $pushout) * $bref($i)}] win [list [expr {-($bref($i) + $W) / 2}] [expr {$bref($i) + $W / 2}]]
        }
    }
    foreach dir {r f} {
        set rq [set ref_$dir\($i)]; set rc [ramp $sc]
        add_search mpwh_${dir}_$i mpw_high ref $rq S [expr {2 * ($rq + [set tr_$dir\($i)])}] ci $i so $sc dir $dir lim [expr {(1 + $pushout) * $rq}] win [list [expr {1.05 * $rc}] [expr {2 * ($rq + $rc)}]]
        add_search mpwl_${dir}_$i mpw_low ref $rq S [expr {2 * ($rq + [set tr_$dir\($i)])}] ci $i so $sc dir $dir lim [expr {(1 + $pushout) * $rq}] win [list [expr {1.05 * $rc}] [expr {2 * ($rq + $rc)}]]
    }
    foreach p $async {
        set rc [ramp $sc]
        add_search mpwa_${p}_$i mpw_async ref $aref($p,$i) S [expr {2 * ($aref($p,$i) + $atr($p,$i))}] ci $i so $sc pin $p lim [expr {(1 + $pushout) * $aref($p,$i)}] win [list [expr {1.05 * $rc}] [expr {2 * ($aref($p,$i) + $rc)}]]
    }
}
# Pulse widths cannot go below their window's start (1.05 ramps).  Each table point waits
# for its neighbours before it (lower slew indices) and starts from their values.
dict for {key s} $searches {
    dict set searches $key res $res_at([dict get $s ci])
    if {[string match mpw* [dict get $s kind]]} { dict set searches $key xmin [lindex [dict get $s win] 0] }
    set deps {}
    if {[regexp {^(.*)_(\d+)_(\d+)$} $key -> pre i j]} {
        set pi [lsearch -exact $cidx $i]; set pj [lsearch -exact $cidx $j]
        dict set searches $key pos [list $pre $pi $pj]
        if {$pi > 0} { lappend deps ${pre}_[lindex $cidx [expr {$pi - 1}]]_$j }
        if {$pj > 0} { lappend deps ${pre}_${i}_[lindex $cidx [expr {$pj - 1}]] }
    } elseif {[regexp {^(.*)_(\d+)$} $key -> pre i]} {
        set pi [lsearch -exact $cidx $i]
        dict set searches $key pos [list $pre $pi ""]
        if {$pi > 0} { lappend deps ${pre}_[lindex $cidx [expr {$pi - 1}]] }
    }
    dict set searches $key deps $deps
}
set iters [run_searches]
# the points each search evaluated, for diagnosis (build/ only)
proc g {x} { format %.4g $x }
set f [open $outdir/$cell.searches w]
dict for {k s} $searches { puts $f "$k [dict get $s kind] ref [g [dict get $s ref]] win [dict get $s win] pts [lmap p [dict get $s pts] {list [g [lindex $p 0]] [lindex $p 1] [expr {[lindex $p 2] eq "" ? "-" : [g [lindex $p 2]]}]}]" }
close $f
stop_failed
proc sv {key} {
    set s [dict get $::searches $key]
    return [dict get $s value]
}

# ============ 4. leakage per state ============
# Each state in its own slot: Q set by a clock edge (async pins released), then CLK and D
# set, then the async pins; held leak_hold x the largest CLK->Q delay; supply current
# averaged over the last fifth (and the fifth before it, which must agree within 2 %).
set states {}
foreach c {0 1} { foreach d {0 1} { foreach sv [expr {$has_s ? {1 0} : {1}}] { foreach rv [expr {$has_r ? {1 0} : {1}}] {
    if {!$rv && !$sv} { set qs $both_low_q } elseif {!$rv} { set qs 0 } elseif {!$sv} { set qs 1 } else { set qs {0 1} }
    foreach q $qs { lappend states [list $c $d $sv $rv $q] }
}}}}
set L [expr {$::hamsffchar::leak_hold * $dmax}]
set leak {}; set leak_drift 0
set sm [lindex $slews $smid]; set rm [ramp $sm]; set S [margin]
for {set b 0} {$b < [llength $states]} {incr b $NS} {
    set slots {}
    foreach st [lrange $states $b [expr {$b + $NS - 1}]] {
        lassign $st c d sv rv q
        set E1 $rm; set T1 [expr {$E1 + $S}]; set T2 [expr {$T1 + $S}]
        set ce [list [list $E1 1]]
        if {!$c} { lappend ce [list $T1 0] }
        set w [dict create c [dict create v0 0 edges $ce slew $sm] d [dict create v0 $q edges [expr {$d != $q ? [list [list [expr {$T1 + $rm}] $d]] : {}}] slew $sm]]
        if {$has_s} { dict set w s [dict create v0 1 edges [expr {$sv ? {} : [list [list $T2 0]]}] slew $sm] }
        if {$has_r} { dict set w r [dict create v0 1 edges [expr {$rv ? {} : [list [list $T2 0]]}] slew $sm] }
        lappend slots [list $w [lindex $loads 0]]
    }
    set tend [expr {$T2 + $S + $L}]
    set D [transient $slots $tend [expr {$tend / 50.0}]]
    set k 0
    foreach st [lrange $states $b [expr {$b + $NS - 1}]] {
        set t [dict get $D time$k]; set i [dict get $D i(vp$k)]
        set a [expr {[integ $t $i [expr {$tend - 0.2*$L}] $tend] / (0.2*$L)}]
        set a2 [expr {[integ $t $i [expr {$tend - 0.4*$L}] [expr {$tend - 0.2*$L}]] / (0.2*$L)}]
        set qv [value_at $t [dict get $D v(q$k)] $tend]
        if {($qv > $hv) != [lindex $st 4]} { fail "leakage state [lindex $st 0 1 2 3] gives Q=$qv, expected [lindex $st 4]" }
        # still drifting: reported (data leak_drift), not a failure
        set leak_drift [expr {max($leak_drift, abs($a - $a2) / max(abs($a), 1e-18))}]
        lappend leak [expr {$a * $vdd * 1e9}]
        incr k
    }
}
stop_failed
set cpu [lindex [exec ps -o cputime= -p [pid $sp]] 0]
puts $sp quit
catch {close $sp}
close $logf
# ps cputime is [[dd-]hh:]mm:ss
set cpus 0
foreach part [split [lindex [split $cpu -] end] :] { set cpus [expr {$cpus * 60 + [scan $part %d]}] }
if {[string match *-* $cpu]} { set cpus [expr {$cpus + 86400 * [scan $cpu %d]}] }

# ============ 5. the Liberty cell group ============
proc g {x} { format %.4g $x }
proc row {l} { return "\"[join $l {, }]\"" }
set L {}
proc L {args} { foreach a $args { append ::L $a \n } }
# 2-D table of CLK->Q data: name, getter script with $y (slot dict), indexed i (slew) x j (load)
proc tab2 {name tmpl rowsname getter {idx1 ""} {idx2 ""}} {
    global slews loads ns nl
    if {$idx1 eq ""} { set idx1 $slews }
    if {$idx2 eq ""} { set idx2 $loads }
    set rows {}
    foreach rw $rowsname {
        lappend rows [row [lmap y $rw {g [apply [list y $getter] $y]}]]
    }
    return "$name (\"$tmpl\") \{\n  index_1([row $idx1]);\n  index_2([row $idx2]);\n  values([join $rows ", \\\n    "]);\n\}"
}
proc tab1 {name tmpl idx vals} {
    return "$name (\"$tmpl\") \{\n  index_1([row $idx]);\n  values([row [lmap v $vals {g $v}]]);\n\}"
}
proc tabc {name tmpl fn} {
    global cidx slews
    set rows {}
    foreach i $cidx { lappend rows [row [lmap j $cidx {g [apply [list {i j} $fn] $i $j]}]] }
    set ix [lmap i $cidx {lindex $slews $i}]
    return "$name (\"$tmpl\") \{\n  index_1([row $ix]);\n  index_2([row $ix]);\n  values([join $rows ", \\\n    "]);\n\}"
}
proc indent {txt n} { set p [string repeat " " $n]; return [join [lmap l [split $txt \n] {string cat $p $l}] \n] }
set cqrows [lmap i [lsearch -all $slews *] {dict get $CQ row$i}]
proc mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }
# pin figures from the middle-load slot of each clock-slew row
set ckr [lmap r $cqrows {dict get [lindex $r $lmid] e_ckr}]
set ckf [lmap r $cqrows {dict get [lindex $r $lmid] e_ckf}]
set dr [lmap r $cqrows {dict get [lindex $r $lmid] e_dr}]
set df [lmap r $cqrows {dict get [lindex $r $lmid] e_df}]
set cm [lindex $cqrows $smid $lmid]
set cap_c_r [expr {[dict get $cm q_ckr] / $vdd}]; set cap_c_f [expr {[dict get $cm q_ckf] / $vdd}]
set cap_d_r [expr {[dict get $cm q_dr] / $vdd}]; set cap_d_f [expr {[dict get $cm q_df] / $vdd}]
set lsum [tcl::mathop::+ {*}$leak]
set lavg [expr {$lsum / [llength $leak]}]
set area 0
set lef [file join [file dirname $netlist] $cell.lef]
if {[file exists $lef]} {
    set f [open $lef]; set lt [read $f]; close $f
    if {[regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lt -> w hh]} { set area [g [expr {$w * $hh}]] }
}
proc pgpins {} {
    foreach {p type bias} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        L "pg_pin (\"$p\") \{" "  pg_type : \"$type\";"
        if {$bias ne ""} { L "  related_bias_pin : \"$bias\";" } else { L "  physical_connection : \"device_layer\";" }
        L "  voltage_name : \"$p\";" "\}"
    }
}
proc rel {} { L "  related_ground_pin : \"VGND\";" "  related_power_pin : \"VPWR\";" }
proc lexpr {e} { string map {! !} $e }
set maxtran [lindex $slews end]
set ix [lmap i $cidx {lindex $slews $i}]
L "cell (\"$cell\") \{"
L "area : $area;"
L "cell_footprint : \"hamsff__$footprint\";"
L "cell_leakage_power : [g $lavg];"
foreach st $states v $leak {
    lassign $st c d sv rv q
    set w [list [expr {$c ? "CLK" : "!CLK"}] [expr {$d ? "D" : "!D"}]]
    if {$has_s} { lappend w [expr {$sv ? "SET_B" : "!SET_B"}] }
    if {$has_r} { lappend w [expr {$rv ? "RESET_B" : "!RESET_B"}] }
    lappend w [expr {$q ? "Q" : "!Q"}]
    L "leakage_power () \{" "  value : [g $v];" "  when : \"[join $w &]\";" "  related_pg_pin : \"VPWR\";" "\}"
}
L "ff (\"IQ\", \"IQ_N\") \{" "  clocked_on : \"[dict get $ff clocked_on]\";" "  next_state : \"[dict get $ff next_state]\";"
if {$has_r} { L "  clear : \"[dict get $ff clear]\";" }
if {$has_s} { L "  preset : \"[dict get $ff preset]\";" }
if {$has_r && $has_s} { L "  clear_preset_var1 : [dict get $ff clear_preset_var1];" "  clear_preset_var2 : [dict get $ff clear_preset_var2];" }
L "\}"
pgpins
# CLK
L "pin (\"CLK\") \{" "  direction : \"input\";" "  clock : \"true\";" \
  "  capacitance : [g [expr {($cap_c_r + $cap_c_f) / 2}]];" \
  "  rise_capacitance : [g $cap_c_r];" "  fall_capacitance : [g $cap_c_f];" "  max_transition : $maxtran;"
rel
L "  internal_power () \{" "    related_pg_pin : \"VPWR\";"
L [indent [tab1 rise_power hamsff_pwr_7 $slews $ckr] 4] [indent [tab1 fall_power hamsff_pwr_7 $slews $ckf] 4] "  \}"
L "  timing () \{" "    related_pin : \"CLK\";" "    related_output_pin : \"Q\";" "    timing_type : \"min_pulse_width\";"
L [indent [tab1 rise_constraint hamsff_mpw_3 $ix [lmap i $cidx {expr {max([sv mpwh_r_$i], [sv mpwh_f_$i])}}]] 4]
L [indent [tab1 fall_constraint hamsff_mpw_3 $ix [lmap i $cidx {expr {max([sv mpwl_r_$i], [sv mpwl_f_$i])}}]] 4] "  \}" "\}"
# D
L "pin (\"D\") \{" "  direction : \"input\";" \
  "  capacitance : [g [expr {($cap_d_r + $cap_d_f) / 2}]];" \
  "  rise_capacitance : [g $cap_d_r];" "  fall_capacitance : [g $cap_d_f];" "  max_transition : $maxtran;"
rel
L "  internal_power () \{" "    related_pg_pin : \"VPWR\";"
L [indent [tab1 rise_power hamsff_pwr_7 $slews $dr] 4] [indent [tab1 fall_power hamsff_pwr_7 $slews $df] 4] "  \}"
foreach {tt pre} {setup_rising setup hold_rising hold} {
    L "  timing () \{" "    related_pin : \"CLK\";" "    timing_type : \"$tt\";"
    L [indent [tabc rise_constraint hamsff_cons_3x3 "sv ${pre}_r_\${i}_\$j"] 4] [indent [tabc fall_constraint hamsff_cons_3x3 "sv ${pre}_f_\${i}_\$j"] 4] "  \}"
}
L "\}"
# async pins
foreach p $async {
    set pin [expr {$p eq "r" ? "RESET_B" : "SET_B"}]
    set other [expr {$p eq "r" ? "SET_B" : "RESET_B"}]
    set ar [lmap i [lsearch -all $slews *] {dict get [lindex [dict get $AS $p row$i] $lmid] e_pr}]
    set af [lmap i [lsearch -all $slews *] {dict get [lindex [dict get $AS $p row$i] $lmid] e_pf}]
    set am [lindex [dict get $AS $p row$smid] $lmid]
    set cr [expr {[dict get $am q_pr] / $vdd}]; set cf [expr {[dict get $am q_pf] / $vdd}]
    L "pin (\"$pin\") \{" "  direction : \"input\";" \
      "  capacitance : [g [expr {($cr + $cf) / 2}]];" \
      "  rise_capacitance : [g $cr];" "  fall_capacitance : [g $cf];" "  max_transition : $maxtran;"
    rel
    L "  internal_power () \{" "    related_pg_pin : \"VPWR\";"
    L [indent [tab1 rise_power hamsff_pwr_7 $slews $ar] 4] [indent [tab1 fall_power hamsff_pwr_7 $slews $af] 4] "  \}"
    foreach {tt pre} {recovery_rising rec removal_rising rem} {
        L "  timing () \{" "    related_pin : \"CLK\";" "    timing_type : \"$tt\";"
        L [indent [tabc rise_constraint hamsff_cons_3x3 "sv ${pre}_${p}_\${i}_\$j"] 4] "  \}"
    }
    L "  timing () \{" "    related_pin : \"$pin\";" "    related_output_pin : \"Q\";" "    timing_type : \"min_pulse_width\";"
    L [indent [tab1 fall_constraint hamsff_mpw_3 $ix [lmap i $cidx {sv mpwa_${p}_$i}]] 4] "  \}"
    if {$has_s && $has_r} {
        # nsa (i: SET_B slew, j: RESET_B slew): RESET_B released x before SET_B, Q stays 1
        # nsb: RESET_B released x after SET_B, Q falls cleanly
        # RESET_B: setup = nsa, hold = nsb (related SET_B: index_1 = SET_B slew)
        # SET_B:   setup = nsb, hold = nsa (related RESET_B: index_1 = RESET_B slew, transposed)
        if {$p eq "r"} { set su {sv nsa_${i}_$j}; set ho {sv nsb_${i}_$j} } else { set su {sv nsb_${j}_$i}; set ho {sv nsa_${j}_$i} }
        foreach {tt fn} [list non_seq_setup_rising $su non_seq_hold_rising $ho] {
            L "  timing () \{" "    related_pin : \"$other\";" "    timing_type : \"$tt\";"
            L [indent [tabc rise_constraint hamsff_cons_3x3 $fn] 4] "  \}"
        }
    }
    L "\}"
}
# Q
L "pin (\"Q\") \{" "  direction : \"output\";" "  function : \"IQ\";" \
  "  max_capacitance : [lindex $loads end];" "  max_transition : $maxtran;"
rel
L "  timing () \{" "    related_pin : \"CLK\";" "    timing_type : \"rising_edge\";" "    timing_sense : \"non_unate\";"
L [indent [tab2 cell_rise hamsff_del_7x7 $cqrows {lindex [dict get $y rise] 0}] 4] [indent [tab2 rise_transition hamsff_del_7x7 $cqrows {lindex [dict get $y rise] 1}] 4]
L [indent [tab2 cell_fall hamsff_del_7x7 $cqrows {lindex [dict get $y fall] 0}] 4] [indent [tab2 fall_transition hamsff_del_7x7 $cqrows {lindex [dict get $y fall] 1}] 4] "  \}"
foreach p $async {
    set rws [lmap i [lsearch -all $slews *] {dict get $AS $p row$i}]
    L "  timing () \{" "    related_pin : \"[expr {$p eq "r" ? "RESET_B" : "SET_B"}]\";" \
      "    timing_type : \"[expr {$p eq "r" ? "clear" : "preset"}]\";" "    timing_sense : \"[expr {$p eq "r" ? "positive_unate" : "negative_unate"}]\";"
    if {$p eq "r"} {
        L [indent [tab2 cell_fall hamsff_del_7x7 $rws {lindex [dict get $y a] 0}] 4] [indent [tab2 fall_transition hamsff_del_7x7 $rws {lindex [dict get $y a] 1}] 4]
    } else {
        L [indent [tab2 cell_rise hamsff_del_7x7 $rws {lindex [dict get $y a] 0}] 4] [indent [tab2 rise_transition hamsff_del_7x7 $rws {lindex [dict get $y a] 1}] 4]
        if {$has_r} { L [indent [tab2 cell_fall hamsff_del_7x7 $rws {lindex [dict get $y b] 0}] 4] [indent [tab2 fall_transition hamsff_del_7x7 $rws {lindex [dict get $y b] 1}] 4] }
    }
    L "  \}"
}
# internal power of the output arcs (pJ): CLK->Q less the load's C*VDD^2 on a rising Q and
# less the CLK pin's own rise energy (counted once, on the CLK pin)
L "  internal_power () \{" "    related_pin : \"CLK\";" "    related_pg_pin : \"VPWR\";"
set ckrow {}
L [indent [tab2 rise_power hamsff_pwr_7x7 [lmap r $cqrows {lmap y $r l $loads {list $y $l}}] {lassign $y y l; expr {[dict get $y e_qr] - $l * $::vdd * $::vdd - [dict get $y e_ckr]}}] 4]
L [indent [tab2 fall_power hamsff_pwr_7x7 $cqrows {expr {[dict get $y e_qf] - [dict get $y e_ckr]}}] 4] "  \}"
foreach p $async {
    set rws [lmap i [lsearch -all $slews *] {lmap y [dict get $AS $p row$i] l $loads {list $y $l}}]
    L "  internal_power () \{" "    related_pin : \"[expr {$p eq "r" ? "RESET_B" : "SET_B"}]\";" "    related_pg_pin : \"VPWR\";"
    if {$p eq "r"} {
        L [indent [tab2 fall_power hamsff_pwr_7x7 $rws {lassign $y y l; dict get $y e_a}] 4]
    } else {
        L [indent [tab2 rise_power hamsff_pwr_7x7 $rws {lassign $y y l; expr {[dict get $y e_a] - $l * $::vdd * $::vdd}}] 4]
        if {$has_r} { L [indent [tab2 fall_power hamsff_pwr_7x7 $rws {lassign $y y l; dict get $y e_b}] 4] }
    }
    L "  \}"
}
L "\}"
L "\}"
set lines [split [string trimright $L \n] \n]
set body [indent [join [lrange $lines 1 end-1] \n] 6]
set f [open $outdir/$cell.frag w]; puts $f "    [lindex $lines 0]\n$body\n    [lindex $lines end]"; close $f

# ---- key figures for the report (ns, pF, nW) and the cost ----
set c0 [lindex $cidx 0]
set brk {}
set npts {}
dict for {k s} $searches { if {[dict exists $s bracket]} { lappend brk [expr {[dict get $s bracket] / [dict get $s res]}] }; lappend npts [llength [dict get $s pts]] }
set data [dict create cell $cell corner $corner cpu_seconds $cpus wall_seconds [expr {([clock milliseconds] - $t_start) / 1000.0}] \
    transients $nrun search_iterations $iters searches [dict size $searches] search_points [tcl::mathop::+ {*}$npts] \
    clkq_rise [g $ref_r($smid)] clkq_fall [g $ref_f($smid)] slew [lindex $slews $smid] load [lindex $loads $lmid] \
    dmin [g $dmin] resolution [g $res] resolution_by_slew [lmap i $cidx {g $res_at($i)}] widest_bracket_of_resolution [g [expr {[llength $brk] ? [tcl::mathfunc::max {*}$brk] : 0}]] \
    setup [g [expr {max([sv setup_r_${c0}_$smid], [sv setup_f_${c0}_$smid])}]] hold [g [expr {max([sv hold_r_${c0}_$smid], [sv hold_f_${c0}_$smid])}]] \
    cons_slew [lindex $slews $c0] \
    clk_cap [g [expr {($cap_c_r + $cap_c_f) / 2}]] leakage [g $lavg] leak_drift [g $leak_drift]]
set f [open $outdir/$cell.data w]; puts $f $data; close $f
puts "char $cell $corner: $nrun transients, [dict size $searches] searches in $iters rounds, [format %.1f [dict get $data wall_seconds]] s wall, $cpus s CPU"
