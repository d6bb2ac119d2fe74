# Writes reports/topology.md: the toggle sweep at every corner of tech/hamsff_tech.tcl
# (bench/sweep.tcl, a process per corner, BENCH_JOBS of them side by side) and the
# inverter study (bench/inverter.tcl), with CSVs and PNG plots (bench/plot.py).
source [file join [file dirname [info script]] toggle.tcl]
source [file join [file dirname [info script]] inverter.tcl]
source [file join [file dirname [info script]] leakage.tcl]
source [file join [file dirname [info script]] kinds.tcl]
source [file join [file dirname [info script]] .. cells cells.tcl]

set rep [file join $::top reports]
set out [file join $::top build bench]
file mkdir $out $rep
set corners [dict keys $::hamsff::corners]
set t0 [clock milliseconds]

# ---- sweeps, one process per corner, at most BENCH_JOBS (default 2) at once ---------------
set jobs [expr {[info exists ::env(BENCH_JOBS)] && [string is integer -strict $::env(BENCH_JOBS)] && $::env(BENCH_JOBS) > 0 ? $::env(BENCH_JOBS) : 2}]
set running 0
proc done {chan corner} {
    if {[gets $chan line] >= 0} {
        puts "$corner: $line"
        if {[string match "sweep * failed: *" $line]} { set ::why($corner) $line }
        return
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} err]} {
        puts "sweep $corner failed: $err"
        set ::failed($corner) 1
        if {![info exists ::why($corner)]} { set ::why($corner) "sweep $corner failed: $err" }
    }
    incr ::running -1
}
set queue {}
foreach c $corners {
    # HAMSFF_BENCH_REUSE=1 reuses existing sweep results (for report development only)
    if {[info exists ::env(HAMSFF_BENCH_REUSE)] && [file exists [file join $out sweep_$c.csv]]} continue
    lappend queue $c
}
while {[llength $queue] || $running > 0} {
    if {[llength $queue] && $running < $jobs} {
        set queue [lassign $queue c]
        set chan [open "|tclsh [file join $::top bench sweep.tcl] $c 2>@1" r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list done $chan $c]
        incr running
        continue
    }
    vwait running
}
# a sweep that failed (a simulation that did not run to its end: its time-point bound, or
# ngspice stopped) fails the report, naming corner, supply and cause
set whys [lmap c $corners {expr {[info exists failed($c)] ? $why($c) : [continue]}}]
if {[llength $whys]} {
    puts stderr "toggle bench failed:\n  [join $whys "\n  "]"
    exit 1
}

# ---- inverter study: the corners of the table at the nominal corner's temperature -------
set ttemp [lindex [dict get $::hamsff::corners [lindex $corners 0]] 1]
set inv {}
foreach {c v} $::hamsff::corners {
    lassign $v section temp
    if {$temp != $ttemp} continue
    dict set inv $c [bench::inverter_study $c $section $temp [file join $out inv_$c]]
}

# ---- every kind of netlist at the nominal corner and the first report supply ------------
set kinds_corner [lindex $corners 0]
set kinds_vdd [lindex $bench::report_supplies 0]
set kinds [bench::netlist_kinds $kinds_corner $kinds_vdd [file join $out kinds]]

# ---- collect -------------------------------------------------------------------------
proc csv_rows {file} {
    set h [open $file]; gets $h header; set names [split $header ,]
    set rows {}
    while {[gets $h line] >= 0} {
        if {![regexp {^(.*),"(.*)"$} $line -> head reason]} { set head $line; set reason "" }
        set r {}
        foreach n $names v [split $head ,] { if {$n ne "reason"} { dict set r $n $v } }
        dict set r reason $reason
        lappend rows $r
    }
    close $h
    return $rows
}
set data {}
set leak {}
set devs {}
set cells {}
set times {}
foreach c $corners {
    file copy -force [file join $out sweep_$c.csv] [file join $rep topology_$c.csv]
    foreach r [csv_rows [file join $out sweep_$c.csv]] {
        dict set data $c [dict get $r cell] [dict get $r vdd] $r
        if {[dict get $r cell] ni $cells} { lappend cells [dict get $r cell] }
    }
    foreach r [csv_rows [file join $out sweep_$c.leak.csv]] { dict set leak $c [dict get $r cell] [dict get $r vdd] $r }
    foreach r [csv_rows [file join $out sweep_$c.dev.csv]] { dict set devs $c [dict get $r device] $r }
    set h [open [file join $out sweep_$c.time]]; dict set times $c [gets $h]; close $h
}
proc fmt {x {unit ""}} {
    if {$x eq ""} { return "-" }
    foreach {s p} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($x) < $s * 1000} { return "[format %.3g [expr {$x / $s}]] $p$unit" }
    }
    return "[format %.3g $x] $unit"
}
proc lowest {c cell} {
    set low ""
    if {![dict exists $::data $c $cell]} { return "" }
    foreach v [lsort -real -decreasing [dict keys [dict get $::data $c $cell]]] {
        if {![dict get $::data $c $cell $v toggles]} break
        set low $v
    }
    return $low
}
proc tcq {r} {
    set a [dict get $r tcq_rise]; set b [dict get $r tcq_fall]
    if {$a eq "" || $b eq ""} { return "" }
    return [expr {($a + $b) / 2.0}]
}
# The row at a supply when it toggles there and the supply is not below the lowest supply
# ("" otherwise: a point that toggles again below a failure is not counted).
proc at_v {c cell v} {
    set l [lowest $c $cell]
    if {$l eq "" || $v < $l - 1e-9} { return "" }
    foreach vv [dict keys [dict get $::data $c $cell]] {
        if {abs($vv - $v) < 1e-6} {
            set r [dict get $::data $c $cell $vv]
            return [expr {[dict get $r toggles] ? $r : ""}]
        }
    }
    return ""
}
# Minimum-energy point: the least energy per cycle among the supplies from the top down
# to the lowest supply (every one of them toggles): {vdd energy tcq} or "".
proc mep {c cell} {
    set l [lowest $c $cell]
    if {$l eq ""} { return "" }
    set best ""
    dict for {v r} [dict get $::data $c $cell] {
        if {$v < $l - 1e-9} continue
        if {$best eq "" || [dict get $r energy] < [lindex $best 1]} { set best [list $v [dict get $r energy] [tcq $r]] }
    }
    return $best
}
proc leak_at {c cell v q} {
    if {![dict exists $::leak $c $cell]} { return "" }
    foreach vv [dict keys [dict get $::leak $c $cell]] {
        if {abs($vv - $v) < 1e-6} { return [dict get $::leak $c $cell $vv leak_$q] }
    }
    return ""
}

# ---- inverter CSVs --------------------------------------------------------------------
set h [open [file join $rep topology_inverter.csv] w]
puts $h "corner,vdd,verr_sim,vout_low_sim,gain_max,verr_eq5,verr_eq5_own_eta,vout_low_eq5,vout_low_eq5_own_eta"
dict for {c r} $inv {
    foreach v $bench::inv_supplies {
        puts $h [join [list $c $v [dict get $r verr $v] [dict get $r verr_low $v] [dict get $r gain $v] \
            [dict get $r eq5 $v] [dict get $r eq5own $v] [dict get $r eq5low $v] [dict get $r eq5lowown $v]] ,]
    }
}
close $h
set h [open [file join $rep topology_inverter_vtc.csv] w]
puts $h "corner,vdd,vin,vout"
dict for {c r} $inv {
    foreach v {1.0 0.6 0.4 0.3 0.25 0.2 0.15 0.1} {
        lassign [dict get $r vtc $v] x y
        for {set i 0} {$i < [llength $x]} {incr i 4} { puts $h "$c,$v,[lindex $x $i],[lindex $y $i]" }
    }
}
close $h

# ---- plots -----------------------------------------------------------------------------
set plotlog [file join $out plot.log]
if {[catch {exec python3 [file join $::top bench plot.py] $rep {*}$corners > $plotlog 2>@1} err]} {
    puts "plotting failed: $err"
}

# ---- session times: a log under build/ (they change on every run) -----------------------
set total [expr {([clock milliseconds] - $t0) / 1000.0}]
file mkdir [file join $::top build logs]
set h [open [file join $::top build logs bench_times.txt] w]
puts $h "toggle bench [clock format [clock seconds] -gmt 1], BENCH_JOBS=$jobs, whole report [format %.0f $total] s wall time"
dict for {c t} $times { puts $h "$c $t" }
dict for {c r} $inv { puts $h "inverter study $c [dict get $r secs] s" }
close $h

# ---- report ----------------------------------------------------------------------------
set m "# Topology comparison: toggle bench and inverter study\n\n"
append m "Generated by `make` (`bench/report.tcl`); numbers below are from the run that wrote this file (session and wall times go to `build/logs/bench_times.txt`).\n"
append m "Corners and supplies come from `tech/hamsff_tech.tcl` (`hamsff::corners`, `hamsff::sweep_supplies`); the stated lowest supply of each cell (every corner and local mismatch) is in `reports/mismatch.md` and `reports/stated_supply.csv`.\n\n"
append m "## Bench\n\n"
append m "- Every flip-flop is in toggle configuration: Q drives a kit `sky130_fd_sc_hd__inv_1` back to D, and four `inv_1` inputs as load (load inverters on a separate supply). "
append m "SET_B/RESET_B (if any) are tied inactive to the cell supply. "
append m "Every flip-flop, hamsff cell and kit reference alike, is simulated from its Magic R+C netlist (`scripts/extract.tcl`: extresist's resistor network with the capacitances of the C-only extraction, so that the coupling between signal nets is kept; resistors below [format %g $bench::r_merge] ohm merged: `bench/common.tcl`). "
append m "The kit references [join [lmap k $::hamsff::kit_references {format "`%s`" $k}] {, }] (`kit_*`; RESET_B and SET_B inactive) are read from the kit's GDS and extracted with the same commands (`make kit-references`, LVS against the kit's netlist); the kit's schematic netlist, which has neither wiring nor junction area, appears only in the like-with-like table below, labelled as such.\n"
append m "- Start state: every flip-flop starts through a reset phase, the same for all: a switch holds its D at 0 through the rising clock edges of cycles 0 and 1 and opens at [format %g $bench::reset_end] P with CLK high, so no latch starts where ngspice's operating point left it (between the rails at a cold corner and a low supply).\n"
append m "- Each flip-flop has its own supply source at the common VDD, feeding the cell, its feedback inverter and its clock driver (a kit `inv_1` driven by the shared ideal clock); the energy per cycle is the energy drawn from that source, so it includes the feedback and clock-driver inverters (the same for every cell).\n"
append m "- Clock rule: period P = $bench::per_fo4 x FO4 and clock edge (0-100 %) = $bench::edge_fo4 x FO4, where FO4 is the delay of a kit `inv_1` driving four `inv_1` inputs, measured at the same VDD and corner in a separate short session (`bench/fo4.tcl`). "
append m "Where the FO4 chain no longer switches (marked *extrap.*), FO4 is extrapolated log-linearly from the two lowest measured supplies. Energies at a supply compare at one period; below about 0.4 V leakage over the period dominates them.\n"
append m "- Per corner, ngspice sessions of $bench::chunk supplies each sweep VDD downward inside `.control` (alterparam + reset per supply), $bench::ncyc cycles per supply, time step at most P/$bench::step_div. "
append m "Every transient is bounded by its number of time points, [bench::point_bound [expr {$bench::ncyc * $bench::step_div}]] ($bench::point_margin x its $bench::ncyc x $bench::step_div-step cap); one that reaches its bound fails the run, it is never counted as not toggling. "
append m "A flip-flop that failed at a supply is left out of the later (lower) sessions of that corner, since its lowest supply is already above them (`not simulated` in the CSV); the sweep of a corner ends when every flip-flop has failed.\n"
append m "- Toggle check, edges $bench::first_check..[expr {$bench::ncyc - 1}]: Q beyond 90 % / 10 % of VDD 0.05P before each rising edge and 0.45P after it, changed at every edge, and staying beyond 90 %/10 % from 0.45P after the edge until the next edge. "
append m "Clock-to-Q: CLK pin at VDD/2 to Q at VDD/2, mean of the rising and falling Q edges over the checked edges. Energy per cycle: supply energy over cycles $bench::e0..$bench::ncyc (whole cycles), divided by their number.\n"
append m "- Lowest supply: the lowest VDD at which the flip-flop and every higher point toggle (25 mV grid below 0.6 V). Minimum-energy point: the least energy per cycle among the supplies from 1.8 V down to the lowest supply.\n"
append m "- Leakage (`bench/leakage.tcl`, a session per corner): each flip-flop twice, D held at 0 and at VDD, on a supply of its own that feeds the cell alone, CLK from an ideal source; CLK pulses once (period P as above) so Q takes D, then the mean supply power over \[3P, 4P\] with CLK low. A figure counts only where Q sits within 10 % of its rail at the end.\n\n"

# what each corner does to each device, before any corner is named
append m "## What each corner does to the devices\n\n"
append m "Drain current of each device the cells and the kit flip-flops use (L = 0.15 um, W = [join [lmap {dv w} $bench::dev_check {format "%s %s um" $dv $w}] {, }]), relative to [lindex $corners 0]: on = |Vgs| = |Vds| = $bench::dev_vds V (subthreshold), off = Vgs = 0, |Vds| = $bench::dev_vds V. Measured in each corner's leakage session (`bench/leakage.tcl`). The corners keep the kit's names (model section, temperature); read this table before calling a corner slow-n or slow-p.\n\n"
set c0 [lindex $corners 0]
set dlist [dict keys [dict get $devs $c0]]
append m "| corner |[join [lmap dv $dlist {format " %s on | off " $dv}] |]|\n|---|[string repeat ---| [expr {2 * [llength $dlist]}]]\n"
foreach c $corners {
    append m "| $c |"
    foreach dv $dlist {
        foreach k {id_on id_off} {
            set x [dict get $devs $c $dv $k]; set x0 [dict get $devs $c0 $dv $k]
            append m [expr {$c eq $c0 ? " [fmt $x A] |" : " [format %.3g [expr {$x / $x0}]]x |"}]
        }
    }
    append m "\n"
}

# the fair race: each cell against the kit, every netlist extracted alike
append m "## Against the kit, extracted alike\n\n"
append m "At $kinds_vdd V, $kinds_corner, from the sweep (R+C netlists, hamsff and kit extracted alike); ratios are cell / kit reference in the same session. The lowest supply is the highest over the [llength $corners] corners.\n\n"
set kref [bench::kit_tag [lindex $::hamsff::kit_references 0]]
append m "| cell | E at $kinds_vdd V | E / $kref | CLK-Q at $kinds_vdd V | CLK-Q / $kref | kit peer | E / peer | CLK-Q / peer | lowest supply, all corners | kit peer's |\n|---|---|---|---|---|---|---|---|---|---|\n"
proc worst_lowest {cell} {
    set ls [lmap c $::corners {lowest $c $cell}]
    return [expr {"" in $ls ? "" : [tcl::mathfunc::max {*}$ls]}]
}
proc ratio {a b} { expr {$a eq "" || $b eq "" || $b == 0 ? "-" : [format %.2f [expr {double($a) / $b}]]} }
proc e_at {c cell v} { set r [at_v $c $cell $v]; expr {$r eq "" ? "" : [dict get $r energy]} }
proc t_at {c cell v} { set r [at_v $c $cell $v]; expr {$r eq "" ? "" : [tcq $r]} }
foreach cell $cells {
    if {[string match kit_* $cell]} continue
    set peer [bench::kit_tag [hamsff::cell_get hamsff__$cell kit_peer]]
    set e [e_at $kinds_corner $cell $kinds_vdd]; set t [t_at $kinds_corner $cell $kinds_vdd]
    set l [worst_lowest $cell]; set pl [worst_lowest $peer]
    append m "| $cell | [fmt $e J] | [ratio $e [e_at $kinds_corner $kref $kinds_vdd]] | [fmt $t s] | [ratio $t [t_at $kinds_corner $kref $kinds_vdd]] | $peer | [ratio $e [e_at $kinds_corner $peer $kinds_vdd]] | [ratio $t [t_at $kinds_corner $peer $kinds_vdd]] | [expr {$l eq "" ? "none" : "$l V"}] | [expr {$pl eq "" ? "none" : "$pl V"}] |\n"
}
append m "\n### Like with like: the same flip-flops on every kind of netlist\n\n"
append m "One session per kind at $kinds_vdd V, $kinds_corner, the sweep's clock (`bench/kinds.tcl`): *rc* is the sweep's netlist; *rc_raw* extresist's own R+C netlist, whose coupling between signal nets Magic moves to the substrate; *c* the C-only extraction; *schematic* the kit's schematic netlist (kit references only: no wiring, no junction area). Energy per cycle / clock-to-Q (mean of rise and fall); `x` = does not toggle.\n\n"
set knames [dict keys $kinds]
append m "| flip-flop |[join [lmap k $knames {format " %s " $k}] |]|\n|---|[string repeat ---| [llength $knames]]\n"
set ktags [lsort -unique [concat {*}[lmap k $knames {dict keys [dict get $kinds $k]}]]]
foreach tag [concat [lmap t $ktags {expr {[string match kit_* $t] ? [continue] : $t}}] [lmap t $ktags {expr {[string match kit_* $t] ? $t : [continue]}}]] {
    append m "| $tag |"
    foreach k $knames {
        if {![dict exists $kinds $k $tag]} { append m " |"; continue }
        set r [dict get $kinds $k $tag]
        append m [expr {[dict get $r toggles] ? " [fmt [dict get $r energy] J] / [fmt [tcq $r] s] |" : " x |"}]
    }
    append m "\n"
}
set h [open [file join $rep topology_kinds.csv] w]
puts $h "kind,flip_flop,toggles,energy,tcq_rise,tcq_fall"
foreach k $knames { dict for {tag r} [dict get $kinds $k] { puts $h [join [list $k $tag [dict get $r toggles] [dict get $r energy] [dict get $r tcq_rise] [dict get $r tcq_fall]] ,] } }
close $h

append m "\n## Lowest supply that toggles\n\nPer corner; the last column is the highest of them (the corner where the flip-flop needs the most supply).\n\n"
append m "| cell |[join [lmap c $corners {format " %s " $c}] |]| all corners |\n|---|[string repeat ---| [expr {[llength $corners] + 1}]]\n"
foreach cell $cells {
    set ls [lmap c $corners {lowest $c $cell}]
    set all [expr {"" in $ls ? "none" : "[tcl::mathfunc::max {*}$ls] V"}]
    append m "| $cell |[join [lmap l $ls {format " %s " [expr {$l eq "" ? "none" : "$l V"}]}] |]| $all |\n"
}

append m "\n## Per corner: energy and clock-to-Q at [join $bench::report_supplies { and }] V, minimum-energy point, leakage\n\n"
append m "Energy per cycle E and clock-to-Q (mean of rise and fall) at each supply (`x` = does not toggle there, or the supply is below the lowest supply); leakage `-` = Q did not settle to the rail of D; MEP = minimum-energy point (supply, E, clock-to-Q); leakage power with Q=0 / Q=1.\n"
foreach c $corners {
    lassign [dict get $::hamsff::corners $c] section temp
    append m "\n### $c ($section models, $temp C)\n\n"
    append m "| cell | lowest supply |[join [lmap v $bench::report_supplies {format " E at %s V | CLK-Q at %s V " $v $v}] |]| MEP supply | MEP E | MEP CLK-Q |[join [lmap v $bench::report_supplies {format " leakage Q=0 / Q=1 at %s V " $v}] |]|\n"
    append m "|---|---|[string repeat ---| [expr {3 * [llength $bench::report_supplies] + 3}]]\n"
    foreach cell $cells {
        set l [lowest $c $cell]
        append m "| $cell | [expr {$l eq "" ? "none" : "$l V"}] |"
        foreach v $bench::report_supplies {
            set r [at_v $c $cell $v]
            append m [expr {$r eq "" ? " x | x |" : " [fmt [dict get $r energy] J] | [fmt [tcq $r] s] |"}]
        }
        set p [mep $c $cell]
        append m [expr {$p eq "" ? " - | - | - |" : " [lindex $p 0] V | [fmt [lindex $p 1] J] | [fmt [lindex $p 2] s] |"}]
        foreach v $bench::report_supplies { append m " [fmt [leak_at $c $cell $v q0] W] / [fmt [leak_at $c $cell $v q1] W] |" }
        append m "\n"
    }
}

foreach c $corners {
    append m "\n## Sweep at $c ([lindex [dict get $::hamsff::corners $c] 1] C)\n\n"
    append m "Clock-to-Q (rise / fall) and energy per cycle; `x` = does not toggle, `-` = not simulated (failed at a higher supply).\n\n"
    append m "| VDD | FO4 | period |[join [lmap cell $cells {format " %s " $cell}] |]|\n|---|---|---|[string repeat ---| [llength $cells]]\n"
    set vs [lsort -real -decreasing [dict keys [dict get $data $c [lindex $cells 0]]]]
    foreach v $vs {
        set r0 [dict get $data $c [lindex $cells 0] $v]
        set fo [fmt [dict get $r0 fo4] s]
        if {[dict get $r0 fo4_kind] ne "measured"} { append fo " extrap." }
        append m "| $v | $fo | [fmt [dict get $r0 period] s] |"
        foreach cell $cells {
            set r [dict get $data $c $cell $v]
            if {[dict get $r toggles]} {
                append m " [fmt [dict get $r tcq_rise] s] / [fmt [dict get $r tcq_fall] s], [fmt [dict get $r energy] J] |"
            } elseif {[dict get $r energy] eq ""} {
                append m " - |"
            } else { append m " x ([fmt [dict get $r energy] J]) |" }
        }
        append m "\n"
    }
    append m "\n!\[clock-to-Q $c\](topology_tcq_$c.png)\n!\[energy $c\](topology_energy_$c.png)\n"
    set gaps {}
    foreach cell $cells {
        set l [lowest $c $cell]
        set back [lmap vv [lsort -real [dict keys [dict get $data $c $cell]]] {expr {($l eq "" || $vv < $l) && [dict get $data $c $cell $vv toggles] ? $vv : [continue]}}]
        if {[llength $back]} { lappend gaps "$cell ([join $back {, }] V)" }
    }
    if {[llength $gaps]} { append m "\nToggling again below a failing supply (not counted in the lowest supply): [join $gaps {; }].\n" }
}

# inverter study
append m "## Inverter study\n\n"
append m "The inverter the cells use: `sky130_fd_pr__nfet_01v8` W=0.52 L=0.15 and `sky130_fd_pr__pfet_01v8` W=0.84 L=0.15, bodies on the rails (`bench/inverter.tcl`, one session per corner). "
append m "DC transfer curves at VDD 0.1..1.0 V (Vin step VDD/400): Verr = VDD - Vout at Vin = 0; the mirror error Vout at Vin = VDD (the paper's remark that the error appears near ground when VTH,n is the larger); the largest |dVout/dVin|. "
append m "Corners: [join [dict keys $inv] {, }] (the corners of the table at the nominal temperature).\n\n"
append m "Eq. (5) parameters are fitted from Id-Vgs sweeps of the same devices at |Vds| = $bench::fit_vds V: a least-squares line of ln(Id / (1 - exp(-|Vds|/VT))) against |Vgs| over [lindex $bench::fit_vgs 0]..[lindex $bench::fit_vgs 1] V gives eta; "
append m "VTH is the constant-current threshold (Id = [fmt $bench::icc A] x W/L on the simulated curve) and I0 is the fitted subthreshold line at Vgs = VTH, so that Id = I0 exp((Vgs - VTH)/(eta VT)) (1 - exp(-Vds/VT)) as in Eq. (1). "
append m "Eq. (5) uses one eta: the mean of the n and p fits; a variant with each device's own eta is listed too. The Vds dependence of Eq. (1) is checked by Id(|Vds|=0.05 V)/Id(0.3 V) at |Vgs| = 0.1 V, simulated against Eq. (1).\n\n"
append m "| corner | device | eta | VTH | I0 | fit rms (decades) | Id(0.05)/Id(0.3) sim | Eq. (1) |\n|---|---|---|---|---|---|---|---|\n"
dict for {c r} $inv {
    foreach dev {n p} {
        set f [dict get $r fit $dev]
        append m "| $c | ${dev}fet | [format %.3f [dict get $f eta]] | [format %.3f [dict get $f vth]] V | [fmt [dict get $f i0] A] | [format %.3f [dict get $f rms_dec]] | [format %.3f [dict get $f vds_ratio_sim]] | [format %.3f [dict get $f vds_ratio_eq1]] |\n"
    }
}
append m "\nWith each device's own eta, Eq. (5) depends on I0 and VTH only through I0 exp(-VTH/(eta VT)), the fitted line at Vgs = 0, so the VTH convention drops out; with the common eta it does not. "
append m "The Id(0.05 V)/Id(0.3 V) column shows how far these devices are from Eq. (1)'s Vds dependence (drain-induced barrier lowering is not in Eq. (1)).\n\n"
append m "Which side fails first, simulated at 0.3 V: "
append m [join [lmap c [dict keys $inv] {format "%s Verr(Vin=0) = %s, Vout(Vin=VDD) = %s" $c [fmt [dict get $inv $c verr 0.3] V] [fmt [dict get $inv $c verr_low 0.3] V]}] "; "]
append m ".\n"
append m "\nSimulated against Eq. (5) (`-`: Eq. (5) has no solution, the argument of the log is <= 0, i.e. the predicted output collapses):\n\n"
append m "| VDD |[join [lmap c [dict keys $inv] {format " %s Verr sim / Eq.5 / own-eta | %s Vout(Vin=VDD) sim / mirror Eq.5 | %s gain " $c $c $c}] |]|\n|---|[string repeat ---| [expr {3 * [dict size $inv]}]]\n"
foreach v $bench::inv_supplies {
    append m "| $v |"
    dict for {c r} $inv {
        append m " [fmt [dict get $r verr $v] V] / [fmt [dict get $r eq5 $v] V] / [fmt [dict get $r eq5own $v] V] | [fmt [dict get $r verr_low $v] V] / [fmt [dict get $r eq5low $v] V] | [format %.3g [dict get $r gain $v]] |"
    }
    append m "\n"
}
append m "\n!\[Verr\](inverter_verr.png)\n!\[gain\](inverter_gain.png)\n!\[transfer curves\](inverter_vtc.png)\n"
append m "\nData: `reports/topology_<corner>.csv` (sweep), `reports/topology_kinds.csv` (every kind of netlist), `reports/topology_inverter.csv`, `reports/topology_inverter_vtc.csv`.\n"
set h [open [file join $rep topology.md] w]; puts -nonewline $h $m; close $h
puts "wrote reports/topology.md in [format %.0f $total] s (times: build/logs/bench_times.txt)"
