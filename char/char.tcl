# hamsff characteriser: one cell at one Liberty corner, in ONE ngspice session.
#
# usage: tclsh char/char.tcl CELL NETLIST CORNER OUTDIR
#   NETLIST  a SPICE file holding .subckt CELL (pins connected by name)
#   writes   OUTDIR/CELL.frag  (the Liberty cell group)
#            OUTDIR/CELL.data  (a Tcl dict of the key figures, for reports)
#            OUTDIR/CELL.sp, CELL.log (the deck and ngspice's output)
#
# The deck's sources are PWL waveforms whose corners are .param expressions; a
# .control script sets them with alterparam + reset and runs one transient per point.
# Searches (setup, hold, recovery, removal, min_pulse_width) are bisections that run
# inside the .control script, so the model load (the costly part) is paid once.
#
# Stimulus of a run (T from char/corners.tcl): CLK rises at E1=T (initialises Q),
# falls at E2-wl, rises at E2=3T (the measured edge) and falls at E2+wh; the run ends
# at 5T.  D is d0, changes to d1 at E2+ta and to d2 at E2+tb.  SET_B/RESET_B likewise
# (s0/s1/s2 at ts1/ts2, r0/r1/r2 at tr1/tr2).  All edges are linear ramps centred on their
# nominal time whose 20-80 % time is the slew.  Thresholds: delays at 50 % of VDD,
# transitions 20-80 %.
#
# Criterion of every search: "push-out": the CLK->Q delay at the middle load may grow
# by at most `pushout` (10 %) over its value with the data far from the edge, and Q must
# end at the value the Verilog model gives; removal: Q must not cross 50 % at all.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top char corners.tcl]

lassign $argv cell netlist corner outdir
if {$outdir eq ""} { puts stderr "usage: tclsh char/char.tcl CELL NETLIST CORNER OUTDIR"; exit 2 }
set netlist [file normalize $netlist]
file mkdir $outdir
set outdir [file normalize $outdir]
if {![dict exists $::hamsff::liberty_corners $corner]} { puts stderr "char: corner $corner not in hamsff::liberty_corners"; exit 2 }
if {![dict exists $::hamsffchar::corner_settings $corner]} { puts stderr "char: corner $corner has no settings in char/corners.tcl"; exit 2 }
lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
set cs [dict get $::hamsffchar::corner_settings $corner]
set T [dict get $cs T]
set slews [dict get $cs slews]
set loads [dict get $cs loads]
set ns [llength $slews]; set nl [llength $loads]
set smid [lindex $slews [expr {$ns / 2}]]
set lmid [expr {$nl / 2}]
set cidx $::hamsffchar::constraint_points
set pushout $::hamsffchar::pushout
set nbis $::hamsffchar::bisect_steps

# ---- pins -----------------------------------------------------------------------
set f [open $netlist]; set text [read $f]; close $f
if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> pins]} { puts stderr "char: no .subckt $cell in $netlist"; exit 2 }
set pins [string trim $pins]
set has_s [expr {"SET_B" in $pins}]
set has_r [expr {"RESET_B" in $pins}]
set node {CLK clk D d SET_B sb RESET_B rb Q q Q_N qn VGND 0 VNB 0 VPWR vpwr VPB vpwr}
set conn [lmap p $pins {dict get $node $p}]

# Q with SET_B and RESET_B both low, from the cell's Verilog model (iverilog): the
# Liberty ff group and the leakage states follow the model.  Without a model (kit
# cells have no SET_B) reset wins.
set both_low_q 0
if {$has_s && $has_r} {
    set vfile [file join $top cells $cell $cell.v]
    if {![file exists $vfile]} { puts stderr "char: $cell has SET_B and RESET_B but no Verilog model $vfile"; exit 2 }
    set f [open $outdir/$cell.prio.v w]
    puts $f "`timescale 1ns/1ps\nmodule tb; reg CLK=0, D=0, SET_B=1, RESET_B=1; wire Q;\n$cell dut(.CLK(CLK), .D(D), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q));\ninitial begin #1 RESET_B=0; #1 SET_B=0; #1 \$display(\"BOTHLOW_A %b\", Q); SET_B=1; RESET_B=1; #1 SET_B=0; #1 RESET_B=0; #1 \$display(\"BOTHLOW_B %b\", Q); \$finish; end\nendmodule"
    close $f
    exec iverilog -g2005 -o $outdir/$cell.prio.vvp $outdir/$cell.prio.v $vfile
    set vo [exec vvp -n $outdir/$cell.prio.vvp]
    if {![regexp {BOTHLOW_A (\S)} $vo -> qa] || ![regexp {BOTHLOW_B (\S)} $vo -> qb] || $qa ne $qb || $qa ni {0 1}} {
        puts stderr "char: $cell: the Verilog model gives Q=$qa/$qb with SET_B and RESET_B low (order-dependent or unknown)"; exit 2
    }
    set both_low_q $qa
}

# ---- helpers ----------------------------------------------------------------------
proc g {x} { format %.4g $x }
proc s {ns} { format %.6g [expr {$ns * 1e-9}] }   ;# ns -> seconds, for the deck
proc c {pf} { format %.6g [expr {$pf * 1e-12}] }  ;# pF -> F
set deck {}
# Named levels and times (hv, v20, v80, e2, e2m, tend, tends) become numbers in the deck.
set named {}
proc emit {args} {
    foreach l $args {
        foreach {k v} $::named { regsub -all "\\m$k\\M" $l $v l }
        append ::deck $l \n
    }
}

set E2 [expr {3.0 * $T}]
set named [list e2m [s [expr {$E2 - 0.25 * $T}]] tend [s [expr {4.98 * $T}]] tends [s [expr {4.28 * $T}]] e2 [s $E2] hv [expr {$vdd / 2.0}] v20 [expr {0.2 * $vdd}] v80 [expr {0.8 * $vdd}]]
set defaults [dict create ck 1 lk 0 cl [c [lindex $loads $lmid]] sc [s $smid] sd [s $smid] sa [s $smid] \
    d0 0 d1 0 d2 0 ta [s [expr {-$T}]] tb [s [expr {1.5 * $T}]] wl [s $T] wh [s $T] \
    r0 1 r1 1 r2 1 tr1 [s [expr {1.1 * $T}]] tr2 [s [expr {1.6 * $T}]] \
    s0 1 s1 1 s2 1 ts1 [s [expr {1.1 * $T}]] ts2 [s [expr {1.6 * $T}]]]
# One transient with the given parameters (the rest at their defaults).
proc run {params {tstop ""} {steps ""}} {
    global T defaults
    if {$steps eq ""} { set steps $::hamsffchar::table_steps }
    if {$tstop eq ""} { set tstop [expr {5.0 * $T}] }
    set p [dict merge $::defaults $params]
    foreach {k v} $p { emit "alterparam $k=$v" }
    emit "reset" "tran [s [expr {$T / $steps}]] [s $tstop] 0 [s [expr {$T / $steps}]]"
}
proc done {} { emit "destroy all" }
# Output measurements after a run: delay from E2 (50 %), 20-80 % transition, final value.
proc meas_q {dir {tag x}} {
    set rf [expr {$dir eq "r" ? "rise" : "fall"}]
    set lo [expr {$dir eq "r" ? "v20" : "v80"}]; set hi [expr {$dir eq "r" ? "v80" : "v20"}]
    emit "let tq = -1" "let t20 = -1" "let t80 = -1" \
        "meas tran tq when v(q)=hv $rf=last" \
        "meas tran t20 when v(q)=$lo $rf=last" \
        "meas tran t80 when v(q)=$hi $rf=last" \
        "let dly = tq - e2" "let trn = t80 - t20" \
        "meas tran fin find v(q) at=tend"
}
proc echo {key expr} { emit "let out_ = $expr" "echo R $key \$&out_" }
# Bisection on one time `mid` over [lo (fails), hi (passes)]; `setp` maps mid to params
# (a list of {param tcl-expr-with-MID}) ; `check` is the control-language pass test.
proc bisect {key lo hi cap fixed setp check} {
    global nbis
    # lo, hi: control-language expressions (seconds) of the window, evaluated in the
    # session from the reference delays; hi is capped at `cap` (Tcl, ns), lo floored at -cap.
    dict set ::bis_range $key 1
    emit "let blo_ = $lo" "let bhi_ = $hi" \
        "if bhi_ gt [s $cap]" "let bhi_ = [s $cap]" "end" \
        "if blo_ lt [s [expr {-$cap}]]" "let blo_ = [s [expr {-$cap}]]" "end" \
        "set blo = \"\$&blo_\"" "set bhi = \"\$&bhi_\"" \
        "echo R ${key}_lo \$&blo_" "echo R ${key}_hi \$&bhi_"
    emit "repeat $nbis"
    emit "let mid = (\$blo + \$bhi) / 2" "set bmid = \"\$&mid\""
    foreach {k v} [dict merge $::defaults $fixed] { if {[lsearch -exact [dict keys $setp] $k] < 0} { emit "alterparam $k=$v" } }
    foreach {k e} $setp { emit "let pv = $e" "alterparam $k=\$&pv" }
    emit "reset" "tran [s [expr {$::T / $::hamsffchar::search_steps}]] [s [expr {4.3 * $::T}]] 0 [s [expr {$::T / $::hamsffchar::search_steps}]]"
    emit {*}$check
    emit "if ok gt 0.5" "set bhi = \"\$bmid\"" "else" "set blo = \"\$bmid\"" "end"
    emit "destroy all"
    emit "end"
    emit "let out_ = \$bhi" "echo R $key \$&out_"
}
proc check_change {dir limvar} {
    set c [concat [list "let tq = -1"] [list "meas tran tq when v(q)=hv [expr {$dir eq "r" ? "rise" : "fall"}]=last"] \
        [list "let dly = tq - e2" "meas tran fin find v(q) at=tends"]]
    if {$dir eq "r"} { lappend c "let ok = (dly gt 0) and (dly lt $limvar) and (fin gt hv)" } else { lappend c "let ok = (dly gt 0) and (dly lt $limvar) and (fin lt hv)" }
    return $c
}
proc check_stay {level} {
    if {$level} {
        return [list "meas tran fin find v(q) at=tends" "meas tran qx min v(q) from=e2m to=tends" "let ok = (fin gt hv) and (qx gt hv)"]
    }
    return [list "meas tran fin find v(q) at=tends" "meas tran qx max v(q) from=e2m to=tends" "let ok = (fin lt hv) and (qx lt hv)"]
}

# ---- leakage pattern: states of (CLK D [SET_B] [RESET_B]) and Q, each reached by
# slots of length T (release async, D=Q, CLK rise, then CLK/D, then async).
set ins [concat CLK D [expr {$has_s ? "SET_B" : ""}] [expr {$has_r ? "RESET_B" : ""}]]
set states {}
foreach c {0 1} { foreach d {0 1} { foreach sv [expr {$has_s ? {1 0} : {1}}] { foreach rv [expr {$has_r ? {1 0} : {1}}] {
    if {!$rv && !$sv} { set qs $both_low_q } elseif {!$rv} { set qs 0 } elseif {!$sv} { set qs 1 } else { set qs {0 1} }
    foreach q $qs { lappend states [list $c $d $sv $rv $q] }
}}}}
set slots {}
foreach st $states {
    lassign $st c d sv rv q
    lappend slots [list 0 $q 1 1] [list 1 $q 1 1] [list $c $d 1 1] [list $c $d $sv $rv]
}
proc leak_pwl {idx} {
    global slots T
    set ramp [expr {$T / 50.0}]
    set pts [list 0 "{lk*vdd*[lindex $slots 0 $idx]}"]
    set prev [lindex $slots 0 $idx]
    for {set k 1} {$k < [llength $slots]} {incr k} {
        set v [lindex $slots $k $idx]
        if {$v != $prev} {
            lappend pts [s [expr {$k * $T}]] "{lk*vdd*$prev}" [s [expr {$k * $T + $ramp}]] "{lk*vdd*$v}"
            set prev $v
        }
    }
    return "PWL([join $pts { }])"
}

# ---- the deck ---------------------------------------------------------------------
emit "* $cell characterisation, corner $corner ($section, ${tempc}C, ${vdd} V)"
emit ".param vdd=$vdd T=[s $T]"
foreach {k v} $defaults { emit ".param $k=$v" }
emit ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
emit ".temp $tempc"
emit ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15"
emit ".include $netlist"
emit "VPWR vpwr 0 {vdd}"
set h {sc/1.2}
emit "VCLK clk_m 0 PWL(0 0 {T-$h} 0 {T+$h} {ck*vdd} {3*T-wl-$h} {ck*vdd} {3*T-wl+$h} 0 {3*T-$h} 0 {3*T+$h} {ck*vdd} {3*T+wh-$h} {ck*vdd} {3*T+wh+$h} 0)"
emit "VCLKL clk clk_m [leak_pwl 0]"
proc wave {name node v0 v1 v2 t1 t2 sl} {
    emit "$name ${node}_m 0 PWL(0 {$v0*vdd} {3*T+$t1-$sl/1.2} {$v0*vdd} {3*T+$t1+$sl/1.2} {$v1*vdd} {3*T+$t2-$sl/1.2} {$v1*vdd} {3*T+$t2+$sl/1.2} {$v2*vdd})"
}
wave VD d d0 d1 d2 ta tb sd
emit "VDL d d_m [leak_pwl 1]"
if {$has_s} { wave VS sb s0 s1 s2 ts1 ts2 sa; emit "VSL sb sb_m [leak_pwl 2]" }
if {$has_r} { wave VR rb r0 r1 r2 tr1 tr2 sa; emit "VRL rb rb_m [leak_pwl 3]" }
emit "Xdut $conn $cell" "Cload q 0 {cl}"
emit ".control"
emit "set noaskquit"
set savelist "v(q) v(clk) v(d) i(vpwr) i(vd) i(vclk)"
if {$has_s} { append savelist " v(sb) i(vs)" }
if {$has_r} { append savelist " v(rb) i(vr)" }
emit "save $savelist"
# Vectors do not outlive their plot: levels and times are written as numbers; values
# needed by later runs are kept in shell variables (set).

# 1. CLK->Q tables, internal power of Q, CLK fall energy, D capacitance.
set lw0 [s [expr {$E2 - 0.45 * $T}]]; set lw1 [s [expr {$E2 - 0.25 * $T}]]
set ew1 [s [expr {$E2 + 0.8 * $T}]]
set fw1 [s [expr {$E2 + 1.9 * $T}]]; set pw0 [s [expr {$E2 + 1.7 * $T}]]
foreach dir {r f} {
    set dd [expr {$dir eq "r" ? {d0 0 d1 1 d2 1} : {d0 1 d1 0 d2 0}}]
    for {set i 0} {$i < $ns} {incr i} { for {set j 0} {$j < $nl} {incr j} {
        run [dict merge $dd [list sc [s [lindex $slews $i]] cl [c [lindex $loads $j]]]]
        meas_q $dir
        emit "meas tran il avg i(vpwr) from=$lw0 to=$lw1" \
             "meas tran ie integ i(vpwr) from=$lw1 to=$ew1" \
             "meas tran ilf avg i(vpwr) from=$pw0 to=$fw1" \
             "meas tran ief integ i(vpwr) from=$ew1 to=$fw1"
        echo dly_${dir}_${i}_$j dly
        echo trn_${dir}_${i}_$j trn
        echo fin_${dir}_${i}_$j fin
        # energy drawn from VPWR at the edge, less leakage over the window (J)
        echo e_${dir}_${i}_$j "-$vdd*(ie - il*([s [expr {1.05 * $T}]]))"
        echo ecf_${dir}_${i}_$j "-$vdd*(ief - ilf*([s [expr {1.1 * $T}]]))"
        if {$j == $lmid} { emit "set ref_${dir}_$i = \$&dly" }
        if {$i == $ns / 2 && $j == $lmid} {
            emit "meas tran qd integ i(vd) from=[s [expr {$E2 - 1.4 * $T}]] to=[s [expr {$E2 - 0.45 * $T}]]"
            echo qd_$dir "abs(qd)"
        }
        done
    }}
}
# 2. CLK rise energy with Q unchanged (D=Q=0), and CLK capacitance.
for {set i 0} {$i < $ns} {incr i} {
    run [list sc [s [lindex $slews $i]]]
    emit "meas tran il avg i(vpwr) from=$lw0 to=$lw1" "meas tran ie integ i(vpwr) from=$lw1 to=$ew1"
    echo ecr_$i "-$vdd*(ie - il*([s [expr {1.05 * $T}]]))"
    if {$i == $ns / 2} {
        emit "meas tran qcr integ i(vclk) from=$lw1 to=$ew1" "meas tran qcf integ i(vclk) from=$ew1 to=$fw1"
        echo qc_r "abs(qcr)"; echo qc_f "abs(qcf)"
    }
    done
}
# 3. Setup and hold, per clock slew, data at the middle slew and the middle load.
# Search windows: from -(ref + W) to 2(ref + W), ref the CLK->Q delay at that clock slew
# and W the two full input ramps; within +-0.9T.
proc win {ref sl1 sl2} {
    set w [s [expr {($sl1 + $sl2) / 0.6}]]
    return [list "-1*(\$$ref + $w)" "2*(\$$ref + $w)" [expr {0.9 * $::T}]]
}
foreach i $cidx {
    set sci [list sc [s [lindex $slews $i]]]
    foreach dir {r f} {
        set dd [expr {$dir eq "r" ? {d0 0 d1 1 d2 1} : {d0 1 d1 0 d2 0}}]
        emit "let lim = (1 + $pushout) * \$ref_${dir}_$i" "set limv = \"\$&lim\""
        bisect setup_${dir}_$i {*}[win ref_${dir}_$i [lindex $slews $i] $smid] [dict merge $sci $dd] {ta -mid} [check_change $dir \$limv]
        # hold of a rising D: D=0 captured (Q falls), then D rises tb after the edge.
        set qdir [expr {$dir eq "r" ? "f" : "r"}]
        set hd [expr {$dir eq "r" ? {d0 1 d1 0 d2 1} : {d0 0 d1 1 d2 0}}]
        emit "let lim = (1 + $pushout) * \$ref_${qdir}_$i" "set limv = \"\$&lim\""
        bisect hold_${dir}_$i {*}[win ref_${qdir}_$i [lindex $slews $i] $smid] [dict merge $sci $hd] {tb mid} [check_change $qdir \$limv]
    }
}
# 4. min_pulse_width of CLK (high: wh; low: wl with D changed while CLK is high),
#    at the first clock slew, Q rising and falling; the larger is kept.
set sc0 [list sc [s [lindex $slews 0]]]
set wmin [expr {2.0 * [lindex $slews 0] / 1.2}]
foreach dir {r f} {
    set dd [expr {$dir eq "r" ? {d0 0 d1 1 d2 1} : {d0 1 d1 0 d2 0}}]
    emit "let lim = (1 + $pushout) * \$ref_${dir}_0" "set limv = \"\$&lim\""
    bisect mpwh_$dir [s $wmin] "2*(\$ref_${dir}_0 + [s [expr {[lindex $slews 0] / 0.6}]])" $T [dict merge $sc0 $dd] {wh mid} [check_change $dir \$limv]
    bisect mpwl_$dir [s $wmin] "2*(\$ref_${dir}_0 + [s [expr {[lindex $slews 0] / 0.6}]])" $T [dict merge $sc0 $dd] [list wl mid ta "-mid-[s [expr {0.25 * $T}]]"] [check_change $dir \$limv]
}
# 5. Asynchronous pins: ->Q arcs (slew x load), recovery and removal per clock slew.
set async {}
if {$has_r} { lappend async RESET_B r f 0 }
if {$has_s} { lappend async SET_B s r 1 }
foreach {pin x qdir qlev} $async {
    set dlev [expr {1 - $qlev}]
    # arc: Q at the other level, pin asserted at E2-T/2 (CLK low), kept asserted.
    for {set i 0} {$i < $ns} {incr i} { for {set j 0} {$j < $nl} {incr j} {
        run [list d0 $dlev d1 $dlev d2 $dlev ${x}1 0 ${x}2 0 t${x}1 [s [expr {-0.5 * $T}]] sa [s [lindex $slews $i]] cl [c [lindex $loads $j]]]
        meas_q $qdir
        emit "let dly = tq - [s [expr {$E2 - 0.5 * $T}]]"
        echo adly_${x}_${i}_$j dly
        echo atrn_${x}_${i}_$j trn
        echo afin_${x}_${i}_$j fin
        emit "meas tran ie integ i(vpwr) from=[s [expr {$E2 - 0.75 * $T}]] to=[s [expr {$E2 - 0.05 * $T}]]"
        echo ae_${x}_${i}_$j "-$vdd*ie"
        if {$i == $ns / 2 && $j == $lmid} {
            emit "meas tran qa integ i(v$x) from=[s [expr {$E2 - 0.75 * $T}]] to=[s [expr {$E2 - 0.05 * $T}]]"
            echo qa_${x}_f "abs(qa)"
        }
        done
    }}
    # recovery: asserted from the start, released tr1 = -mid before the edge; D = other level.
    set rq [expr {$qlev ? "f" : "r"}]
    foreach i $cidx {
        set fx [list sc [s [lindex $slews $i]] d0 $dlev d1 $dlev d2 $dlev ${x}0 0 ${x}1 1 ${x}2 1]
        emit "let lim = (1 + $pushout) * \$ref_${rq}_$i" "set limv = \"\$&lim\""
        bisect rec_${x}_$i {*}[win ref_${rq}_$i [lindex $slews $i] $smid] $fx [list t${x}1 -mid] [check_change $rq \$limv]
        bisect rem_${x}_$i {*}[win ref_${rq}_$i [lindex $slews $i] $smid] $fx [list t${x}1 mid] [check_stay $qlev]
    }
    # pin capacitance on release
    run [list ${x}0 0 ${x}1 1 ${x}2 1 t${x}1 [s [expr {-0.5 * $T}]]]
    emit "meas tran qa integ i(v$x) from=[s [expr {$E2 - 0.75 * $T}]] to=[s [expr {$E2 - 0.05 * $T}]]"
    echo qa_${x}_r "abs(qa)"
    done
}
# 6. Leakage: the state pattern, averaged over the last 40 % of each measured slot.
set lp [list ck 0 lk 1 d0 0 d1 0 d2 0 r0 0 r1 0 r2 0 s0 0 s1 0 s2 0]
run $lp [expr {[llength $slots] * $T}] $::hamsffchar::leak_steps
for {set k 0} {$k < [llength $states]} {incr k} {
    set sl [expr {4 * $k + 3}]
    emit "meas tran lk avg i(vpwr) from=[s [expr {($sl + 0.6) * $T}]] to=[s [expr {($sl + 0.98) * $T}]]"
    emit "meas tran lq find v(q) at=[s [expr {($sl + 0.98) * $T}]]"
    echo leak_$k "-$vdd*lk"
    echo leakq_$k lq
}
done
emit "echo R end 1" "quit" ".endc" ".end"

set f [open $outdir/$cell.sp w]; puts -nonewline $f $deck; close $f
set f [open $outdir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
set t0 [clock milliseconds]
set env(OMP_NUM_THREADS) 1
catch {exec sh -c "cd '$outdir' && ngspice -b $cell.sp; echo CHILDTIMES; times" 2>@1} log
# CPU time of the session (user+sys of ngspice, from the shell's `times`): what a job costs
# on an idle core, unlike the wall time on a shared machine.
set cpu 0
if {[regexp {CHILDTIMES\n[^\n]*\n(\d+)m([\d.]+)s (\d+)m([\d.]+)s} $log -> um us sm ss]} { set cpu [expr {60*$um + $us + 60*$sm + $ss}] }
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set f [open $outdir/$cell.log w]; puts $f $log; close $f
set R {}
foreach line [split $log \n] { if {[regexp {^R (\S+) (\S+)} $line -> k v]} { dict set R $k $v } }
if {![dict exists $R end]} { puts stderr "char: $cell $corner: ngspice did not finish (see $outdir/$cell.log)"; exit 1 }
proc r {k} {
    if {![dict exists $::R $k] || ![string is double -strict [dict get $::R $k]]} { error "char: $::cell $::corner: no result for $k (see $::outdir/$::cell.log)" }
    return [dict get $::R $k]
}

# ---- sanity: every arc switched as the model says ------------------------------------
set bad {}
foreach dir {r f} { for {set i 0} {$i < $ns} {incr i} { for {set j 0} {$j < $nl} {incr j} {
    set fin [r fin_${dir}_${i}_$j]
    if {($dir eq "r") != ($fin > $vdd / 2)} { lappend bad "CLK->Q $dir $i $j ends at $fin" }
    if {[r dly_${dir}_${i}_$j] <= 0} { lappend bad "CLK->Q $dir $i $j no edge" }
}}}
foreach {pin x qdir qlev} $async { for {set i 0} {$i < $ns} {incr i} { for {set j 0} {$j < $nl} {incr j} {
    if {([r afin_${x}_${i}_$j] > $vdd / 2) != $qlev || [r adly_${x}_${i}_$j] <= 0} { lappend bad "$pin->Q $i $j" }
}}}
for {set k 0} {$k < [llength $states]} {incr k} {
    if {([r leakq_$k] > $vdd / 2) != [lindex $states $k 4]} { lappend bad "leakage state [lindex $states $k] has Q=[r leakq_$k]" }
}
dict for {key -} $bis_range {
    set blo [expr {[r ${key}_lo] * 1e9}]; set bhi [expr {[r ${key}_hi] * 1e9}]
    set res [expr {($bhi - $blo) / (2 ** $nbis)}]
    set v [expr {[r $key] * 1e9}]
    if {$v > $bhi - 0.01 * $res} { lappend bad "$key never passed up to [g $bhi] ns" }
    if {[regexp {^(setup|hold|rec|rem)} $key] && $v < $blo + 1.5 * $res} { lappend bad "$key passed down to the window end [g $blo] ns" }
}
if {[llength $bad]} { puts stderr "char: $cell $corner: [join $bad {; }]"; exit 1 }

# ---- Liberty cell group ---------------------------------------------------------------
# Numbers: 4 significant digits (ngspice prints 6); time ns, cap pF, energy pJ, power nW.
proc ns {sec} { g [expr {$sec * 1e9}] }
proc pj {j} { g [expr {$j * 1e12}] }
proc row {l} { return "\"[join $l {, }]\"" }
proc tab2 {name tmpl prefix scale} {
    global ns nl slews loads
    set rows {}
    for {set i 0} {$i < $ns} {incr i} {
        set r {}
        for {set j 0} {$j < $nl} {incr j} { lappend r [g [expr {[r ${prefix}_${i}_$j] * $scale}]] }
        lappend rows [row $r]
    }
    return "$name (\"$tmpl\") {\n  index_1([row $slews]);\n  index_2([row $loads]);\n  values([join $rows ", \\\n    "]);\n}"
}
proc tab1 {name tmpl prefix scale {idx ""}} {
    global ns slews
    if {$idx eq ""} { for {set i 0} {$i < $ns} {incr i} { lappend idx $i } }
    set r {}
    foreach i $idx { lappend r [g [expr {[r ${prefix}_$i] * $scale}]] }
    return "$name (\"$tmpl\") {\n  index_1([row [lmap i $idx {lindex $slews $i}]]);\n  values([row $r]);\n}"
}
proc indent {txt n} { set p [string repeat " " $n]; return [join [lmap l [split $txt \n] {string cat $p $l}] \n] }

# derived tables: internal energy of the CLK->Q arc = VPWR energy - energy delivered to the load (rise)
foreach dir {r f} { for {set i 0} {$i < $ns} {incr i} { for {set j 0} {$j < $nl} {incr j} {
    set e [r e_${dir}_${i}_$j]
    if {$dir eq "r"} { set e [expr {$e - [lindex $loads $j] * 1e-12 * $vdd * $vdd}] }
    # less the energy of a CLK rise that leaves Q alone (the CLK pin's rise_power), so
    # that a tool adding pin and arc powers counts the clock once
    set e [expr {$e - [r ecr_$i]}]
    dict set R ie_${dir}_${i}_$j $e
}}}
for {set i 0} {$i < $ns} {incr i} {
    dict set R ecrp_$i [r ecr_$i]
    set s 0.0; for {set j 0} {$j < $nl} {incr j} { set s [expr {$s + [r ecf_r_${i}_$j] + [r ecf_f_${i}_$j]}] }
    dict set R ecfp_$i [expr {$s / (2 * $nl)}]
    if {$i in $cidx} { foreach dir {r f} { dict set R su_${dir}_$i [r setup_${dir}_$i]; dict set R ho_${dir}_$i [r hold_${dir}_$i] } }
}
set cap_d_r [expr {[r qd_r] / $vdd}]; set cap_d_f [expr {[r qd_f] / $vdd}]
set cap_c_r [expr {[r qc_r] / $vdd}]; set cap_c_f [expr {[r qc_f] / $vdd}]
set leaks {}; set lsum 0.0
foreach st $states k [lsearch -all $states *] {
    lassign $st c d sv rv q
    set w [list [expr {$c ? "CLK" : "!CLK"}] [expr {$d ? "D" : "!D"}]]
    if {$has_s} { lappend w [expr {$sv ? "SET_B" : "!SET_B"}] }
    if {$has_r} { lappend w [expr {$rv ? "RESET_B" : "!RESET_B"}] }
    lappend w [expr {$q ? "Q" : "!Q"}]
    set nw [expr {[r leak_$k] * 1e9}]
    lappend leaks [join $w &] $nw
    set lsum [expr {$lsum + $nw}]
}
set lavg [expr {$lsum / [llength $states]}]
set mpwh [expr {max([r mpwh_r], [r mpwh_f])}]
set mpwl [expr {max([r mpwl_r], [r mpwl_f])}]
set area 0
set lef [file join [file dirname $netlist] $cell.lef]
if {[file exists $lef]} {
    set f [open $lef]; set lt [read $f]; close $f
    if {[regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lt -> w hh]} { set area [g [expr {$w * $hh}]] }
}

set L {}
proc L {args} { foreach a $args { append ::L $a \n } }
proc pgpins {} {
    foreach {p type bias} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        L "pg_pin (\"$p\") \{" "  pg_type : \"$type\";"
        if {$bias ne ""} { L "  related_bias_pin : \"$bias\";" } else { L "  physical_connection : \"device_layer\";" }
        L "  voltage_name : \"$p\";" "\}"
    }
}
proc rel {} { L "  related_ground_pin : \"VGND\";" "  related_power_pin : \"VPWR\";" }
L "cell (\"$cell\") \{"
L "area : $area;"
L "cell_leakage_power : [g $lavg];"
foreach {w v} $leaks { L "leakage_power () \{" "  value : [g $v];" "  when : \"$w\";" "  related_pg_pin : \"VPWR\";" "\}" }
L "ff (\"IQ\", \"IQ_N\") \{" "  clocked_on : \"CLK\";" "  next_state : \"D\";"
if {$has_r} { L "  clear : \"RESET_B'\";" }
if {$has_s} { L "  preset : \"SET_B'\";" }
if {$has_r && $has_s} { L "  clear_preset_var1 : [expr {$both_low_q ? "H" : "L"}];" "  clear_preset_var2 : L;" }
L "\}"
pgpins
# CLK
L "pin (\"CLK\") \{" "  direction : \"input\";" "  clock : \"true\";" \
  "  capacitance : [g [expr {($cap_c_r + $cap_c_f) / 2 * 1e12}]];" \
  "  rise_capacitance : [g [expr {$cap_c_r * 1e12}]];" "  fall_capacitance : [g [expr {$cap_c_f * 1e12}]];" \
  "  max_transition : [dict get $cs maxtran];"
rel
L "  internal_power () \{" "    related_pg_pin : \"VPWR\";"
L [indent [tab1 rise_power hamsff_pwr_1 ecrp 1e12] 4] [indent [tab1 fall_power hamsff_pwr_1 ecfp 1e12] 4] "  \}"
L "  timing () \{" "    related_pin : \"CLK\";" "    timing_type : \"min_pulse_width\";" \
  "    rise_constraint (\"scalar\") { values (\"[ns $mpwh]\"); }" \
  "    fall_constraint (\"scalar\") { values (\"[ns $mpwl]\"); }" "  \}" "\}"
# D
L "pin (\"D\") \{" "  direction : \"input\";" \
  "  capacitance : [g [expr {($cap_d_r + $cap_d_f) / 2 * 1e12}]];" \
  "  rise_capacitance : [g [expr {$cap_d_r * 1e12}]];" "  fall_capacitance : [g [expr {$cap_d_f * 1e12}]];" \
  "  max_transition : [dict get $cs maxtran];"
rel
foreach {tt pre} {setup_rising su hold_rising ho} {
    L "  timing () \{" "    related_pin : \"CLK\";" "    timing_type : \"$tt\";"
    L [indent [tab1 rise_constraint hamsff_cons_1 ${pre}_r 1e9 $cidx] 4] [indent [tab1 fall_constraint hamsff_cons_1 ${pre}_f 1e9 $cidx] 4] "  \}"
}
L "\}"
# async pins
foreach {pin x qdir qlev} $async {
    set cr [expr {[r qa_${x}_r] / $vdd}]; set cf [expr {[r qa_${x}_f] / $vdd}]
    foreach i $cidx { dict set R rc_$i [r rec_${x}_$i]; dict set R rm_$i [r rem_${x}_$i] }
    L "pin (\"$pin\") \{" "  direction : \"input\";" \
      "  capacitance : [g [expr {($cr + $cf) / 2 * 1e12}]];" \
      "  rise_capacitance : [g [expr {$cr * 1e12}]];" "  fall_capacitance : [g [expr {$cf * 1e12}]];" \
      "  max_transition : [dict get $cs maxtran];"
    rel
    foreach {tt pre} {recovery_rising rc removal_rising rm} {
        L "  timing () \{" "    related_pin : \"CLK\";" "    timing_type : \"$tt\";"
        L [indent [tab1 rise_constraint hamsff_cons_1 $pre 1e9 $cidx] 4] "  \}"
    }
    L "\}"
}
# Q
L "pin (\"Q\") \{" "  direction : \"output\";" "  function : \"IQ\";" \
  "  max_capacitance : [lindex $loads end];" "  max_transition : [dict get $cs maxtran];"
rel
L "  timing () \{" "    related_pin : \"CLK\";" "    timing_type : \"rising_edge\";" "    timing_sense : \"non_unate\";"
L [indent [tab2 cell_rise hamsff_del_2 dly_r 1e9] 4] [indent [tab2 rise_transition hamsff_del_2 trn_r 1e9] 4]
L [indent [tab2 cell_fall hamsff_del_2 dly_f 1e9] 4] [indent [tab2 fall_transition hamsff_del_2 trn_f 1e9] 4] "  \}"
foreach {pin x qdir qlev} $async {
    set ttype [expr {$x eq "r" ? "clear" : "preset"}]
    set sense [expr {$x eq "r" ? "positive_unate" : "negative_unate"}]
    set rf [expr {$qdir eq "r" ? "rise" : "fall"}]
    L "  timing () \{" "    related_pin : \"$pin\";" "    timing_type : \"$ttype\";" "    timing_sense : \"$sense\";"
    L [indent [tab2 cell_$rf hamsff_del_2 adly_$x 1e9] 4] [indent [tab2 ${rf}_transition hamsff_del_2 atrn_$x 1e9] 4] "  \}"
}
L "  internal_power () \{" "    related_pin : \"CLK\";" "    related_pg_pin : \"VPWR\";"
L [indent [tab2 rise_power hamsff_pwr_2 ie_r 1e12] 4] [indent [tab2 fall_power hamsff_pwr_2 ie_f 1e12] 4] "  \}"
L "\}"
L "\}"
set lines [split [string trimright $L \n] \n]
set body [indent [join [lrange $lines 1 end-1] \n] 6]
set f [open $outdir/$cell.frag w]; puts $f "    [lindex $lines 0]\n$body\n    [lindex $lines end]"; close $f

# ---- key figures for the report (ns, pF, nW) ----
set m [expr {$ns / 2}]
set c0 [lindex $cidx 0]
set data [dict create cell $cell corner $corner seconds $secs cpu_seconds [format %.1f $cpu] \
    clkq_rise [ns [r dly_r_${m}_$lmid]] clkq_fall [ns [r dly_f_${m}_$lmid]] \
    slew [lindex $slews $m] load [lindex $loads $lmid] \
    setup [ns [expr {max([r setup_r_$c0], [r setup_f_$c0])}]] hold [ns [expr {max([r hold_r_$c0], [r hold_f_$c0])}]] cons_slew [lindex $slews $c0] data_slew $smid \
    clk_cap [g [expr {($cap_c_r + $cap_c_f) / 2 * 1e12}]] leakage [g $lavg] mpw_high [ns $mpwh] mpw_low [ns $mpwl]]
set f [open $outdir/$cell.data w]; puts $f $data; close $f
puts "char $cell $corner: [format %.1f $secs] s wall, [format %.1f $cpu] s CPU"
