# Accuracy bench of the Liberty files (issue 11), sourced by tests/check_liberty.tcl.
# It shares no measurement code with the characteriser: its own deck (PULSE clocks, PWL
# data), ngspice's own .meas, and OpenSTA's report_dcalc for the Liberty side.
#   CLK->Q   at a point between index points (slew between indices 2 and 3, load between
#            indices 2 and 3): delay and transition, rise and fall, within 3 % of OpenSTA's
#            interpolated value.
#   setup/hold of D at an index point (clock and D slew index 3, middle load), the direction
#            with the larger value: with D at the Liberty value + res the flop must capture
#            (10 % push-out, right final value) and at Liberty value - res it must not, res
#            being the characteriser's stated resolution (2 % of the smallest CLK->Q).
#            So the file is within res of the truth and never optimistic by more than res.
# Needs: W (work folder), slurp, spit, run, record (from check_liberty.tcl).

# OpenSTA's view of one cell: CLK->Q delay/slew at (slew, load) and setup/hold of D at (cs, ds).
proc sta_values {lib cell slew load cs ds tag} {
    global W
    spit $W/acc_$tag.v "module top (input clk, input d, output q);\n  $cell f (.CLK(clk), .D(d), .Q(q));\nendmodule\n"
    set s "read_liberty $lib\nread_verilog $W/acc_$tag.v\nlink_design top\ncreate_clock -name c -period 1e9 \[get_ports clk\]\nset_propagated_clock \[all_clocks\]\n"
    append s "set_input_transition $slew \[get_ports clk\]\nset_load $load \[get_ports q\]\nputs @@ARC\nreport_dcalc -from f/CLK -to f/Q -max -digits 6\n"
    append s "set_input_transition $cs \[get_ports clk\]\nset_input_transition $ds \[get_ports d\]\nputs @@SETUP\nreport_dcalc -from f/CLK -to f/D -max -digits 6\nputs @@HOLD\nreport_dcalc -from f/CLK -to f/D -min -digits 6\n"
    spit $W/acc_$tag.tcl $s
    lassign [run sta -no_init -no_splash -exit $W/acc_$tag.tcl] rc out
    spit $W/acc_$tag.log $out
    set r {}
    if {![regexp {@@ARC(.*)@@SETUP(.*)@@HOLD(.*)} $out -> arc su ho]} { error "OpenSTA gave no report for $cell (see $W/acc_$tag.log)" }
    # report_dcalc prints one block per arc, headed "CLK ^ -> Q ^" etc.
    foreach {part text} [list arc $arc setup $su hold $ho] {
        foreach blk [split [regsub -all {\.{20,}} $text \x01] \x01] {
            if {![regexp {CLK \^ -> [QD] ([v^])} $blk -> sym]} continue
            set dir [expr {$sym eq "^" ? "r" : "f"}]
            if {$part eq "arc"} {
                if {[regexp {Delay = ([-0-9.e]+)} $blk -> v]} { dict set r d_$dir $v }
                if {[regexp {\nSlew = ([-0-9.e]+)} $blk -> v]} { dict set r t_$dir $v }
            } elseif {[regexp {Check = ([-0-9.e]+)} $blk -> v]} { dict set r ${part}_$dir $v }
        }
    }
    foreach k {d_r t_r d_f t_f setup_r setup_f hold_r hold_f} { if {![dict exists $r $k]} { error "OpenSTA: no $k for $cell (see $W/acc_$tag.log)" } }
    return $r
}
# The bench: one ngspice run per cell and corner.  Copies: A (CLK->Q at the off-grid point),
# R (reference CLK->Q at the constraint point), S+ S- (setup), H+ H- (hold).
# Clock edges (50 %) at E0 (captures the initial D), E1, E2.
proc acc_bench {corner cell slew load cs ds lmid sx sdir hx hdir res tag} {
    global W
    lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
    set dir $W/accsim_$tag; file mkdir $dir
    spit $dir/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set hv [expr {$vdd / 2.0}]
    set ra [expr {$slew / 0.6}]; set rb [expr {$cs / 0.6}]; set rd [expr {$ds / 0.6}]
    set big [expr {max($ra, $rb) + $rd + abs($sx) + abs($hx) + $res}]
    set per [expr {2.0 * $big + 200.0 * $res}]
    set E0 [expr {max($ra, $rb)}]; set E1 [expr {$E0 + $per}]; set E2 [expr {$E1 + $per}]
    set d "* accuracy bench $cell $corner\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $tempc\n"
    append d ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15\n.include [file normalize build/cells/$cell/${cell}_rc.spice]\nVDD vdd 0 $vdd\n"
    # PULSE: 50 % of the k-th rise at td + tr/2 + k*per
    foreach {n r} [list a $ra b $rb] {
        append d "VC$n ck$n 0 PULSE(0 $vdd [expr {$E0 - $r/2}]n ${r}n ${r}n [expr {$per/2 - $r}]n ${per}n)\n"
    }
    set f [open build/cells/$cell/${cell}_rc.spice]; regexp -line "^\\.subckt $cell (.*)$" [read $f] -> pins; close $f
    # D waveforms (ns): list of {time level}, ramp rd
    proc pwl {v0 edges r vdd} {
        set p "0 [expr {$v0 * $vdd}]"; set v $v0
        foreach e $edges { lassign $e t nv; append p " [expr {$t - $r/2}]n [expr {$v * $vdd}] [expr {$t + $r/2}]n [expr {$nv * $vdd}]"; set v $nv }
        return "PWL($p)"
    }
    set copies [list A a $load [pwl 0 [list [list [expr {$E0 + $per/2}] 1] [list [expr {$E1 + $per/2}] 0]] $rd $vdd] \
                     R b $lmid [pwl 0 [list [list [expr {$E0 + $per/2}] 1] [list [expr {$E1 + $per/2}] 0]] $rd $vdd]]
    # setup of D rising: D=0 (E0 captures 0), rises x before E1; falling: mirror
    set s0 [expr {$sdir eq "r" ? 0 : 1}]
    foreach {nm x} [list SP [expr {$sx + $res}] SM [expr {$sx - $res}]] {
        lappend copies $nm b $lmid [pwl $s0 [list [list [expr {$E1 - $x}] [expr {1 - $s0}]]] $rd $vdd]
    }
    # hold of D rising: D=1 (E0 captures 1), falls half a period before E1 (E1 captures 0),
    # rises x after E1; falling: mirror
    set h0 [expr {$hdir eq "r" ? 1 : 0}]
    foreach {nm x} [list HP [expr {$hx + $res}] HM [expr {$hx - $res}]] {
        lappend copies $nm b $lmid [pwl $h0 [list [list [expr {$E0 + $per/2}] [expr {1 - $h0}]] [list [expr {$E1 + $x}] $h0]] $rd $vdd]
    }
    foreach {nm ck cl w} $copies {
        append d "VD$nm d$nm 0 $w\n"
        set conn [lmap p $pins {expr {$p in {VGND VNB} ? 0 : $p in {VPWR VPB SET_B RESET_B} ? "vdd" : $p eq "Q" ? "q$nm" : $p eq "CLK" ? "ck$ck" : "d$nm"}}]
        append d "X$nm $conn $cell\nC$nm q$nm 0 ${cl}p\n"
    }
    set tstop [expr {$E2 + $per / 2}]
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    append d ".control\ntran [expr {$per / 4000.0}]n ${tstop}n 0 [expr {$per / 4000.0}]n\n"
    foreach nm {A R} {
        append d "meas tran ${nm}r when v(q$nm)=$hv rise=1 td=[expr {$E1 - $per/4}]n\nmeas tran ${nm}f when v(q$nm)=$hv fall=1 td=[expr {$E2 - $per/4}]n\n"
        append d "meas tran ${nm}r2 when v(q$nm)=$lo rise=1 td=[expr {$E1 - $per/4}]n\nmeas tran ${nm}r8 when v(q$nm)=$hi rise=1 td=[expr {$E1 - $per/4}]n\n"
        append d "meas tran ${nm}f8 when v(q$nm)=$hi fall=1 td=[expr {$E2 - $per/4}]n\nmeas tran ${nm}f2 when v(q$nm)=$lo fall=1 td=[expr {$E2 - $per/4}]n\n"
        foreach k {r f r2 r8 f8 f2} { append d "echo ACC $nm$k \$&$nm$k\n" }
    }
    # setup and hold copies: the last crossing in the captured direction after E1, and Q at E2 - per/4
    set sq [expr {$sdir eq "r" ? "rise" : "fall"}]
    set hq [expr {$hdir eq "r" ? "fall" : "rise"}]
    foreach {nm q} [list SP $sq SM $sq HP $hq HM $hq] {
        append d "meas tran ${nm}t when v(q$nm)=$hv $q=LAST\nmeas tran ${nm}v find v(q$nm) at=[expr {$E2 - $per/4}]n\n"
        append d "echo ACC ${nm}t \$&${nm}t\necho ACC ${nm}v \$&${nm}v\n"
    }
    append d "quit\n.endc\n.end\n"
    spit $dir/acc.sp $d
    catch {exec sh -c "cd '$dir' && ngspice -b acc.sp" 2>@1} log
    spit $dir/acc.log $log
    set m {}
    foreach line [split $log \n] { if {[regexp {^ACC (\S+) (\S+)} $line -> k v] && [string is double -strict $v]} { dict set m $k [expr {$v * 1e9}] } }
    set res_d {}
    foreach k {Ar Af Ar2 Ar8 Af8 Af2 Rr Rf} { if {![dict exists $m $k]} { error "bench: no $k (see $dir/acc.log)" } }
    dict set res_d d_r [expr {[dict get $m Ar] - $E1}]; dict set res_d d_f [expr {[dict get $m Af] - $E2}]
    dict set res_d t_r [expr {[dict get $m Ar8] - [dict get $m Ar2]}]; dict set res_d t_f [expr {[dict get $m Af2] - [dict get $m Af8]}]
    set ref_r [expr {[dict get $m Rr] - $E1}]; set ref_f [expr {[dict get $m Rf] - $E2}]
    # pass: the captured edge within 1.1 x the reference delay, Q at the captured level
    foreach {nm q} [list SP $sdir SM $sdir HP [expr {$hdir eq "r" ? "f" : "r"}] HM [expr {$hdir eq "r" ? "f" : "r"}]] {
        set ref [expr {$q eq "r" ? $ref_r : $ref_f}]
        set ok 0
        if {[dict exists $m ${nm}t] && [dict exists $m ${nm}v]} {
            set dl [expr {[dict get $m ${nm}t] - $E1}]
            set lvl [expr {[dict get $m ${nm}v] * 1e-9}]
            set ok [expr {$dl > 0 && $dl <= 1.1 * $ref && ($q eq "r" ? $lvl > $hv : $lvl < $hv)}]
        }
        dict set res_d pass_$nm $ok
    }
    return $res_d
}
# The Liberty's smallest CLK->Q delay of a cell (the characteriser's resolution is 2 % of it).
proc lib_dmin {lib cell} {
    set L [libr::lib_parse [slurp $lib]]
    foreach c [libr::lib_find $L cell] {
        if {[lindex [dict get $c args] 0] ne $cell} continue
        set m 1e300
        foreach p [libr::lib_find $c pin] { foreach t [libr::lib_find $p timing] {
            if {[libr::lib_attr $t timing_type] ne "rising_edge"} continue
            foreach k {cell_rise cell_fall} { foreach g [libr::lib_find $t $k] { foreach r [lindex [libr::lib_table $g] 2] { foreach v $r { set m [expr {min($m, $v)}] } } } }
        }}
        return $m
    }
    error "no cell $cell in $lib"
}
# Compare: {ok detail} for CLK->Q, setup, hold of one cell at one corner with Liberty LIB.
proc acc_check {corner cell lib tag {dirs ""}} {
    set ix [slurp build/char/index/$corner.tcl]
    set sl [dict get $ix slews]; set ld [dict get $ix loads]
    set slew [format %.4g [expr {sqrt([lindex $sl 2] * [lindex $sl 3])}]]
    set load [format %.4g [expr {sqrt([lindex $ld 2] * [lindex $ld 3])}]]
    set cs [lindex $sl 3]; set lmid [lindex $ld 3]
    set st [sta_values $lib $cell $slew $load $cs $cs $tag]
    set res [expr {$::hamsffchar::resolution * [lib_dmin $lib $cell]}]
    set sdir [expr {[dict get $st setup_r] >= [dict get $st setup_f] ? "r" : "f"}]
    set hdir [expr {[dict get $st hold_r] >= [dict get $st hold_f] ? "r" : "f"}]
    if {$dirs ne ""} { lassign $dirs sdir hdir }
    set b [acc_bench $corner $cell $slew $load $cs $cs $lmid [dict get $st setup_$sdir] $sdir [dict get $st hold_$hdir] $hdir $res $tag]
    set worst 0; set det {}
    foreach k {d_r t_r d_f t_f} {
        set e [expr {([dict get $st $k] - [dict get $b $k]) / [dict get $b $k]}]
        if {abs($e) > abs($worst)} { set worst $e }
        lappend det [format "%s %.4g/%.4g (%+.1f%%)" $k [dict get $st $k] [dict get $b $k] [expr {100 * $e}]]
    }
    set arc [list [expr {abs($worst) <= 0.03}] "at slew $slew load $load, Liberty/bench: [join $det {, }]"]
    set su [list [expr {[dict get $b pass_SP] && ![dict get $b pass_SM]}] \
        [format "setup D %s %.4g ns (res %.3g): bench at +res %s, at -res %s" $sdir [dict get $st setup_$sdir] $res \
            [expr {[dict get $b pass_SP] ? "captures" : "FAILS"}] [expr {[dict get $b pass_SM] ? "CAPTURES (file pessimistic by more than res)" : "fails"}]]]
    set ho [list [expr {[dict get $b pass_HP] && ![dict get $b pass_HM]}] \
        [format "hold D %s %.4g ns (res %.3g): bench at +res %s, at -res %s" $hdir [dict get $st hold_$hdir] $res \
            [expr {[dict get $b pass_HP] ? "holds" : "FAILS"}] [expr {[dict get $b pass_HM] ? "HOLDS (file pessimistic by more than res)" : "fails"}]]]
    return [list $arc $su $ho [list $sdir $hdir]]
}
