# Device choice bench: the subthreshold n/p balance that sets the lowest supply ("Low
# Voltage Operation of Master-Slave Flip-Flops ...", Figs. 4-7, Eq. (5)).  Per device flavour and length, the drain
# current per um of width at |Vgs| = |Vds| = 0.3 V and the off-current at |Vds| = 0.5 V,
# at every corner of the device study (tt, ss, ff, sf, fs at 27 C; tt, ss at -40 C and
# 125 C); then, for the n/p pairs the cells use or were weighed against, the ratio
# In/Ip per um at each corner and its spread (largest / smallest over the corners): the
# spread is what no choice of widths can take back.  One ngspice session per corner (.op).
# The flip-flop study itself is study/run.tcl (docs/devices.md).
# usage: tclsh sim/device_choice.tcl OUTDIR  -> prints Markdown tables
source [file join [file dirname [info script]] .. study study.tcl]
set outdir [file normalize [lindex $argv 0]]
set devs {n {0.15 0.5 1.0} nlvt {0.15 0.35 0.5 1.0} p {0.15 0.18 0.2} phvt {0.15 0.25} plvt {0.35 1.0}}
# the pairs: {n-flavour L p-flavour L}; the first two are the cells' choice (TG and
# C2MOS cells; NAND cells), the third the pair the cells had before the study
set pairs {
    {n 0.15 phvt 0.15}
    {n 0.5 p 0.2}
    {nlvt 0.15 p 0.15}
    {nlvt 0.35 p 0.15}
    {nlvt 0.5 p 0.15}
    {nlvt 1.0 p 0.15}
    {n 0.15 p 0.15}
    {n 0.5 p 0.18}
    {n 1.0 p 0.18}
    {nlvt 0.35 plvt 0.35}
}
set vdd 0.3
set corners [study::corners]
set cur {}
foreach corner $corners {
    set dir [file join $outdir $corner]
    bench::deckdir $dir
    set d "* device currents $corner\n[bench::lib_line $corner]\n$bench::options\n"
    set names {}
    set k 0
    foreach {f ls} $devs {
        set model [dict get $study::flavour $f]
        set pol [expr {[string index $f 0] eq "n" ? 1 : -1}]
        foreach l $ls {
            # on: gate and drain at VDD (source and body at 0); off: gate at the source
            append d "Vd$k d$k 0 [expr {$pol * $vdd}]\nX$k d$k d$k 0 0 sky130_fd_pr__$model w=1 l=$l\n"
            append d "Vo$k o$k 0 [expr {$pol * 0.5}]\nXo$k o$k 0 0 0 sky130_fd_pr__$model w=1 l=$l\n"
            lappend names [list $k $f $l]
            incr k
        }
    }
    append d ".control\nop\n"
    foreach n $names { set k [lindex $n 0]; append d "echo cur $k \$&i(Vd$k) \$&i(Vo$k)\n" }
    append d ".endc\n.end\n"
    bench::writefile [file join $dir dc.sp] $d
    lassign [bench::ngspice $dir dc.sp] log secs
    foreach line [split $log \n] {
        if {[regexp {^cur (\d+) (\S+) (\S+)} $line -> k ion ioff]} {
            lassign [lindex $names $k] - f l
            dict set cur $corner $f $l [list [expr {abs($ion)}] [expr {abs($ioff)}]]
        }
    }
}
proc g {x} { format %.3g $x }
puts "## Current per um of width, |Vgs| = |Vds| = $vdd V (A/um), and off-current at |Vds| = 0.5 V, tt\n"
puts "| device | L (um) | [join $corners { | }] | Ioff tt (A/um) | Ion/Ioff tt |"
puts "|---|---|[string repeat ---| [llength $corners]]---|---|"
foreach {f ls} $devs {
    foreach l $ls {
        set row [lmap c $corners {g [lindex [dict get $cur $c $f $l] 0]}]
        lassign [dict get $cur tt $f $l] on off
        puts "| [dict get $study::flavour $f] | $l | [join $row { | }] | [g $off] | [format %.0f [expr {$on / $off}]] |"
    }
}
puts "\n## In / Ip per um at |Vgs| = |Vds| = $vdd V, and its spread over the corners\n"
puts "| nfet | L | pfet | L | [join $corners { | }] | spread (max/min) |"
puts "|---|---|---|---|[string repeat ---| [llength $corners]]---|"
foreach p $pairs {
    lassign $p nf nl pf pl
    set rs [lmap c $corners {expr {[lindex [dict get $cur $c $nf $nl] 0] / [lindex [dict get $cur $c $pf $pl] 0]}}]
    set spread [expr {[tcl::mathfunc::max {*}$rs] / [tcl::mathfunc::min {*}$rs]}]
    puts "| [dict get $study::flavour $nf] | $nl | [dict get $study::flavour $pf] | $pl | [join [lmap r $rs {g $r}] { | }] | [format %.0f $spread] |"
}
