# Toggle bench core: every flip-flop in toggle configuration (Q -> kit inv_1 -> D), one
# ngspice session per corner holding all of them, VDD swept downward inside .control.
#
# Per flip-flop "tag": its own supply source VDD_<tag> (at the common VDD) feeds the cell,
# its feedback inverter and its clock driver (a kit inv_1 driven by the shared ideal
# clock), so the energy of each tag is read from its own source.  Q drives four inputs of
# sky130_fd_sc_hd__inv_1 on a separate load supply.  SET_B/RESET_B are tied to VDD_<tag>.
#
# Clock rule (same for every cell at a VDD): period P = bench::per_fo4 x FO4(VDD, corner),
# edge (0-100 %) = bench::edge_fo4 x FO4, FO4 measured by bench/fo4.tcl in its own session.
# Cycle k (0..ncyc-1): the ideal clock rises at (k+0.25)P, CLK of the cell one driver
# delay later.  Checks use edges k >= first_check; energy over whole cycles [e0*P, ncyc*P].
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] fo4.tcl]

namespace eval bench {
    variable per_fo4 50
    variable edge_fo4 2
    variable ncyc 10
    variable first_check 3
    variable e0 4
    # largest time step P/step_div: ngspice's own step control resolves the edges; this
    # only bounds the steps between them
    variable step_div 200
    # end of the reset phase (periods): after the rising edges of cycles 0 and 1, CLK high
    variable reset_end 1.5
    # the supplies at which the report quotes energy, clock-to-Q and leakage
    variable report_supplies {0.5 0.4}
    # supplies per toggle session of a sweep (bench/sweep.tcl)
    variable chunk 6
}
# The result of a point that was not simulated (the flip-flop failed at a higher supply).
proc bench::not_run {per} {
    return [dict create period $per toggles 0 reason "not simulated: failed at a higher supply" tcq_rise "" tcq_fall "" energy ""]
}

# FO4 delays with a log-linear extrapolation for supplies where an FO4 chain no longer
# switches through VDD/2 (marked as extrapolated).
proc bench::fo4_table {corner supplies dir} {
    lassign [fo4 $corner $supplies $dir] meas secs
    set res {}
    set known [lsort -real -decreasing [dict keys $meas]]
    foreach v $supplies {
        if {[dict exists $meas $v]} { dict set res $v [list [dict get $meas $v] measured]; continue }
        if {[llength $known] < 2} { error "FO4: fewer than two measured supplies at $corner" }
        set v1 [lindex $known end]; set v2 [lindex $known end-1]
        set d1 [dict get $meas $v1]; set d2 [dict get $meas $v2]
        set slope [expr {log($d1 / $d2) / ($v1 - $v2)}]
        dict set res $v [list [expr {$d1 * exp($slope * ($v - $v1))}] extrapolated]
    }
    return [list $res $secs]
}

# entries: list of {tag subckt netlist_file ?pins?}; pins (optional) overrides the pin
# names read from the netlist's .subckt line (used by the planted fault, which is wired
# as the genuine cell is); points: list of {vdd period ?seed?} (a point with a seed runs
# `setseed seed` before its reset and is keyed by the seed in the results).
# Writes dir/toggle.sp, runs it, returns {results seconds}; results: dict vdd -> tag -> dict.
# A transient that did not run to its end (its time-point bound reached, or ngspice stopped)
# is an error naming corner and supply: the run fails, the point is never counted as not
# toggling.
# opts: lib LINES (model lines instead of the corner's), seed S (ngspice `setseed S` before
# every reset, so that a mismatch section draws the same devices at every supply), start op
# (no reset phase: every latch starts where ngspice's operating point left it; for the check
# that shows what the reset phase takes away).
#
# Start state: ngspice's operating point may leave a toggle loop (Q -> inverter -> D) with
# every latch node between the rails, where it can stay for the whole transient at a low
# supply and a cold corner.  So every flip-flop, hamsff and kit alike, starts through a reset
# phase: a switch (1 ohm) holds its D at 0 through the rising edges of cycles 0 and 1, which
# drive master and slave to the rails, and opens at reset_end x P with CLK high; the checks
# start at edge first_check, the energy at cycle e0.
proc bench::toggle_run {corner dir entries points {opts {}}} {
    deckdir $dir
    foreach f [glob -nocomplain -directory $dir wave_*.txt] { file delete $f }
    lassign [toggle_deck $corner $entries $points $opts] d marks
    writefile [file join $dir toggle.sp] $d
    lassign [ngspice $dir toggle.sp] log secs
    set faults [spice_tran_faults $log $marks]
    set results {}
    set k 0
    foreach pt $points {
        lassign $pt vdd per ptseed
        # points with their own seed (mismatch samples) are keyed by the seed
        # (not by expr, which would turn a key such as 0.450 into 0.45)
        if {$ptseed ne ""} { set key $ptseed } else { set key $vdd }
        set f [file join $dir wave_$k.txt]
        set why [dict get $faults p$k]
        if {$why eq "" && ![file exists $f]} { set why "no waveform file wave_$k.txt" }
        if {$why ne ""} {
            error "toggle bench $corner, VDD $vdd V[expr {$ptseed ne "" ? ", seed $ptseed" : ""}]: $why (log: [file join $dir toggle.log])"
        }
        set w [read_wrdata $f]
        set t [lindex [dict values $w] 0]
        foreach e $entries {
            set tag [lindex $e 0]
            set clk [dict get $w [string tolower v(clk_$tag)]]
            set q [dict get $w [string tolower v(q_$tag)]]
            set i [dict get $w [string tolower i(vdd_$tag)]]
            dict set results $key $tag [analyse $t $clk $q $i $vdd $per]
        }
        incr k
    }
    return [list $results $secs]
}

# The deck of a toggle run and the marks of its transients: {deck marks} (arguments as toggle_run).
proc bench::toggle_deck {corner entries points {opts {}}} {
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [lib_line $corner]}]
    set seed [expr {[dict exists $opts seed] ? "setseed [dict get $opts seed]\n" : ""}]
    set d "* hamsff toggle bench, corner $corner\n.param vdd=1.8 per=100n te=1n\n"
    append d "$lib\n$bench::tran_options\n[includes [lmap e $entries {lindex $e 2}]]"
    append d "VLOAD vload 0 {vdd}\n"
    append d "VCK ckb 0 PULSE({vdd} 0 {0.25*per} {te} {te} {0.5*per-te} {per})\n"
    # start state: D held at 0 through the first two rising edges, released at reset_end x P
    # with CLK high (master closed), whatever operating point ngspice started from
    set reset [expr {![dict exists $opts start] || [dict get $opts start] ne "op"}]
    if {$reset} {
        append d "VRST rst 0 PWL(0 1 {$bench::reset_end*per} 1 {$bench::reset_end*per+te} 0)\n"
        append d ".model reset_switch sw vt=0.5 vh=0 ron=1 roff=1e18\n"
    }
    set vecs {}
    foreach e $entries {
        lassign $e tag sub file
        set s vdd_$tag
        append d "* ---- $tag: $sub\nVDD_$tag $s 0 {vdd}\n"
        append d "XCK_$tag ckb 0 0 $s $s clk_$tag sky130_fd_sc_hd__inv_1\n"
        set conn {}
        set pins [lindex $e 3]
        if {![llength $pins]} { set pins [subckt_pins $file $sub] }
        foreach p $pins {
            switch -- [string toupper $p] {
                CLK { lappend conn clk_$tag }
                D { lappend conn d_$tag }
                Q { lappend conn q_$tag }
                VGND - VNB { lappend conn 0 }
                VPWR - VPB - SET_B - RESET_B - SETB - RESETB { lappend conn $s }
                default { lappend conn nc_${tag}_$p }
            }
        }
        append d "XDUT_$tag [join $conn] $sub\n"
        append d "XFB_$tag q_$tag 0 0 $s $s d_$tag sky130_fd_sc_hd__inv_1\n"
        if {$reset} { append d "SRST_$tag d_$tag 0 rst 0 reset_switch\n" }
        foreach k {1 2 3 4} { append d "XL${k}_$tag q_$tag 0 0 vload vload ld${k}_$tag sky130_fd_sc_hd__inv_1\n" }
        lappend vecs v(clk_$tag) v(q_$tag) i(VDD_$tag)
    }
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    # the transient of a point: ncyc periods, step cap P/step_div
    set bound [point_bound [expr {$bench::ncyc * $bench::step_div}]]
    set k 0
    set marks {}
    foreach pt $points {
        lassign $pt vdd per ptseed
        set te [expr {$per * $bench::edge_fo4 / double($bench::per_fo4)}]
        if {$ptseed ne ""} { set seed "setseed $ptseed\n" }
        append d "alterparam vdd=$vdd\nalterparam per=$per\nalterparam te=$te\n${seed}reset\n"
        append d "echo point $k $vdd $per\n"
        set tstop [expr {$bench::ncyc * $per}]
        append d [spice_tran_bounded p$k "[expr {$per / double($bench::step_div)}] $tstop" $tstop $bound]
        append d "wrdata wave_$k.txt [join $vecs]\n"
        append d "echo done $k\ndestroy all\n"
        lappend marks p$k
        incr k
    }
    append d ".endc\n.end\n"
    return [list $d $marks]
}

# Toggle check, clock-to-Q and energy for one flip-flop at one VDD.
proc bench::analyse {t clk q i vdd per} {
    set hi [expr {0.9 * $vdd}]; set lo [expr {0.1 * $vdd}]; set mid [expr {0.5 * $vdd}]
    set r [dict create period $per toggles 1 reason ok]
    set bit {x}
    set fail ""
    set rise {}; set fall {}
    for {set k $bench::first_check} {$k < $bench::ncyc} {incr k} {
        set tpre [expr {($k + 0.2) * $per}]
        set vpre [at $t $q $tpre]
        set pre [expr {$vpre >= $hi ? 1 : $vpre <= $lo ? 0 : "x"}]
        if {$pre eq "x"} { set fail "Q=[format %.3g $vpre] V before edge $k"; break }
        if {$k < $bench::ncyc - 1} {
            set tpost [expr {($k + 0.7) * $per}]
            set vpost [at $t $q $tpost]
            set post [expr {$vpost >= $hi ? 1 : $vpost <= $lo ? 0 : "x"}]
            if {$post eq "x"} { set fail "Q=[format %.3g $vpost] V after edge $k"; break }
            if {$post == $pre} { set fail "Q did not change at edge $k"; break }
            # hold: Q stays at the rail level from tpost until the next edge
            set tnext [expr {($k + 1.2) * $per}]
            foreach tj $t qj $q {
                if {$tj < $tpost} continue
                if {$tj > $tnext} break
                if {($post && $qj < $hi) || (!$post && $qj > $lo)} { set fail "Q left its level after edge $k"; break }
            }
            if {$fail ne ""} break
            # clock-to-Q from CLK at VDD/2 to Q at VDD/2
            set tc [cross $t $clk $mid rise [expr {($k + 0.2) * $per}] [expr {($k + 0.7) * $per}]]
            set tq [cross $t $q $mid [expr {$post ? "rise" : "fall"}] [expr {($k + 0.2) * $per}] $tpost]
            if {$tc ne "" && $tq ne ""} {
                if {$post} { lappend rise [expr {$tq - $tc}] } else { lappend fall [expr {$tq - $tc}] }
            }
        }
    }
    if {$fail ne ""} { dict set r toggles 0; dict set r reason $fail }
    dict set r tcq_rise [expr {[llength $rise] ? [tcl::mathop::+ {*}$rise] / [llength $rise] : ""}]
    dict set r tcq_fall [expr {[llength $fall] ? [tcl::mathop::+ {*}$fall] / [llength $fall] : ""}]
    set ta [expr {$bench::e0 * $per}]; set tb [expr {$bench::ncyc * $per}]
    # ngspice source current flows into the + terminal: supply power is -V*I
    set e [expr {-$vdd * [integ $t $i $ta $tb] / ($bench::ncyc - $bench::e0)}]
    dict set r energy $e
    return $r
}

# The flip-flops of the project: every cells/hamsff__* with a built R+C netlist (simulated as
# bench::bench_netlist writes it), plus kit references.
proc bench::entries {{cells {}}} {
    set list {}
    if {![llength $cells]} {
        set cells [lsort [lmap c [glob -nocomplain -directory [file join $::top cells] -type d hamsff__*] {file tail $c}]]
    }
    set missing {}
    foreach c $cells {
        set f [file join $::top build cells $c ${c}_rc.spice]
        if {[file exists $f]} { lappend list [list [string map {hamsff__ ""} $c] $c [bench_netlist $f]] } else { lappend missing $c }
    }
    return [list $list $missing]
}
# The kit references (hamsff::kit_references), each from its netlist extracted as the hamsff
# cells are (make kit-references: build/kit/<cell>/<cell>_rc.spice), tagged kit_<name>.
proc bench::kit_entries {} {
    set list {}
    foreach k $::hamsff::kit_references {
        set f [file join [hamsff::kit_dir $k] ${k}_rc.spice]
        if {![file exists $f]} { error "kit reference $k is not extracted: no $f (make kit-references)" }
        lappend list [list [kit_tag $k] $k [bench_netlist $f]]
    }
    return $list
}
proc bench::kit_tag {cell} { return kit_[regsub {^.*__} $cell ""] }
# The kit's flip-flops from its schematic netlist (no wiring, no junction area): for the
# device study, which compares schematics with schematics, and labelled as such wherever shown.
proc bench::kit_schematic_entries {} {
    return [lmap k $::hamsff::kit_references {list [kit_tag $k] $k $bench::kit_spice}]
}
