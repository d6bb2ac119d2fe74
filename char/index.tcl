# The slew and load indices of one Liberty corner, measured on kit cells at that corner
# (the index ranges come from what kit cells really drive at that supply).
# usage: tclsh char/index.tcl CORNER OUTDIR      writes OUTDIR/CORNER.tcl (a Tcl dict)
#
# One small ngspice session with kit cells from libs.ref (read where they lie):
#   C1      input capacitance of sky130_fd_sc_hd__inv_1 (charge of a full swing / VDD)
#   loads   geometric, n points from C1 (one inv_1 input) to fanout_max * C1
#   slew_lo 20-80 % output transition of clkbuf_16 driving one inv_1 (the fastest edge a
#           kit cell gives), its input from an inv_4 driven by a sharp ramp
#   slew_hi 20-80 % output transition of inv_1 driving slew_fanout inv_1 (the slowest edge
#           the tables cover), its input from an inv_1 driving four inv_1 (FO4)
#   slews   geometric, n points from slew_lo to slew_hi
# Values rounded to 3 significant digits.  Times ns, capacitances pF.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top char corners.tcl]
source [file join $top sim spice_common.tcl]
lassign $argv corner outdir
lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
set n $::hamsffchar::table_points
set fo $::hamsffchar::fanout_max
set sfo $::hamsffchar::slew_fanout
file mkdir $outdir/$corner.work
set dir [file normalize $outdir/$corner.work]
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# A time scale for the stimulus: inv_1 at this supply is roughly this slow (ns);
# the runs below are long enough for 100x that and are measured, not assumed.
set tu [expr {$vdd >= 1.2 ? 2.0 : $vdd >= 0.55 ? 2000.0 : 40000.0}]
if {$tempc < 0 && $vdd < 1.2} { set tu [expr {$tu * 8}] }
# a run too short for the slowest edge is repeated 8x longer (at most 3 times)
for {set try 0} {$try < 3} {incr try; set tu [expr {$tu * 8}]} {
    set P [expr {20.0 * $tu}]
    set d "* kit cells for the index of $corner\n.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $tempc\n"
    # trtol and chgtol as in char/char.tcl: without them the fast edge below 1 V came out 50 % off
    append d ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15 trtol=1 chgtol=[expr {$vdd < 1.0 ? 1e-16 : 1e-14}] klu\n.include $kit\nVPWR vpwr 0 $vdd\n"
    # sharp ramps: rise at P, fall at 2P
    set r [expr {$tu / 1000.0}]
    append d "VIN in 0 PWL(0 0 ${P}n 0 [expr {$P + $r}]n $vdd [expr {2*$P}]n $vdd [expr {2*$P + $r}]n 0)\n"
    proc inv {name a y sz} { return "X$name $a 0 0 vpwr vpwr $y sky130_fd_sc_hd__inv_$sz\n" }
    # C1: an inv_1 input driven by the sharp ramp through a sense source
    append d "VC1 in cin 0\n[inv c1 cin c1y 1]"
    # fastest: in -> inv_4 -> clkbuf_16 -> one inv_1
    append d [inv b4 in b4y 4] "Xcb b4y 0 0 vpwr vpwr cby sky130_fd_sc_hd__clkbuf_16\n" [inv cbl cby cbl_y 1]
    # slowest: in -> inv_1 (FO4) -> inv_1 -> slew_fanout x inv_1 loads
    append d [inv s1 in s1y 1]
    for {set k 0} {$k < 3} {incr k} { append d [inv s1l$k s1y s1l${k}_y 1] }
    append d [inv s2 s1y s2y 1]
    for {set k 0} {$k < $sfo} {incr k} { append d [inv s2l$k s2y s2l${k}_y 1] }
    append d ".control\nsave v(cby) v(s2y) i(vc1)\ntran [expr {$tu/200.0}]n [expr {3*$P}]n 0 [expr {$P/400.0}]n\n"
    set hv [expr {$vdd/2.0}]; set v2 [expr {0.2*$vdd}]; set v8 [expr {0.8*$vdd}]
    append d "meas tran qc integ i(vc1) from=[expr {0.5*$P}]n to=[expr {1.9*$P}]n\nlet c1 = abs(qc)/$vdd\necho IDX c1 \$&c1\n"
    foreach {node name} {cby fast s2y slow} {
        foreach {rf a b} [list rise $v2 $v8 fall $v8 $v2] {
            append d "meas tran a_$name$rf when v($node)=$a $rf=1\nmeas tran b_$name$rf when v($node)=$b $rf=1\n"
            append d "let t_$name$rf = b_$name$rf - a_$name$rf\necho IDX $name$rf \$&t_$name$rf\n"
        }
    }
    append d "quit\n.endc\n.end\n"
    set f [open $dir/index.sp w]; puts -nonewline $f $d; close $f
    spice_rundir $dir
    catch {exec sh -c "cd '$dir' && ngspice -b index.sp" 2>@1} log
    set f [open $dir/index.log w]; puts $f $log; close $f
    set R {}
    foreach line [split $log \n] { if {[regexp {^IDX (\S+) (\S+)} $line -> k v]} { dict set R $k $v } }
    set ok 1
    foreach k {c1 fastrise fastfall slowrise slowfall} {
        if {![dict exists $R $k] || ![string is double -strict [dict get $R $k]] || [dict get $R $k] <= 0} { set ok 0; set miss $k }
    }
    if {$ok} break
}
if {!$ok} { puts stderr "index $corner: no $miss measured (see $dir/index.log)"; exit 1 }
proc sig3 {x} { return [format %.3g $x] }
proc geo {a b n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l [sig3 [expr {$a * pow($b / $a, double($i) / ($n - 1))}]] }
    return $l
}
set c1 [expr {[dict get $R c1] * 1e12}]
set slo [expr {min([dict get $R fastrise], [dict get $R fastfall]) * 1e9}]
set shi [expr {max([dict get $R slowrise], [dict get $R slowfall]) * 1e9}]
set res [dict create corner $corner slews [geo $slo $shi $n] loads [geo $c1 [expr {$fo * $c1}] $n] \
    measured [dict create inv_1_input_pF [sig3 $c1] clkbuf_16_fo1_rise_ns [sig3 [expr {[dict get $R fastrise]*1e9}]] \
        clkbuf_16_fo1_fall_ns [sig3 [expr {[dict get $R fastfall]*1e9}]] inv_1_fo${sfo}_rise_ns [sig3 [expr {[dict get $R slowrise]*1e9}]] \
        inv_1_fo${sfo}_fall_ns [sig3 [expr {[dict get $R slowfall]*1e9}]]]]
set f [open $outdir/$corner.tcl w]; puts $f $res; close $f
puts "index $corner: slews [dict get $res slews] ns, loads [dict get $res loads] pF"
