# Leakage of every flip-flop with Q=0 and Q=1, one ngspice session per corner.
# Each flip-flop appears twice (D held at 0 and at VDD), each copy on its own supply that
# feeds the cell alone; CLK comes from an ideal source (no driver on the measured supply),
# SET_B/RESET_B are tied inactive, Q is unloaded.  Per supply of bench::report_supplies:
# CLK rises at P and falls at 1.5P (P the toggle bench's period there), so Q takes D; the
# leakage power is VDD x the mean supply current over [3P, 4P], CLK low, and counts only
# where Q sits within 10 % of the rail of D at 4P.
# usage (sourced): bench::leakage corner dir entries points
#   -> {leak devs secs}: leak dict vdd -> tag -> {q0 q1} (W); devs dict device -> {on off} (A)
namespace eval bench {
    # devices of the cells and of the kit flip-flops (special_nfet_01v8: dfxtp_1's pass
    # devices), each with a width its model bins allow; L = 0.15
    variable dev_check {nfet_01v8 0.42 nfet_01v8_lvt 0.42 pfet_01v8 0.42 pfet_01v8_hvt 0.42 special_nfet_01v8 0.36}
    variable dev_vds 0.3
}
source [file join [file dirname [info script]] common.tcl]

proc bench::leakage {corner dir entries points} {
    deckdir $dir
    set d "* hamsff leakage, corner $corner\n.param vdd=0.5 per=100n te=1n\n"
    append d "[lib_line $corner]\n$bench::tran_options\n[includes [lmap e $entries {lindex $e 2}]]"
    append d "VCK ck 0 PULSE(0 {vdd} {per} {te} {te} {0.5*per-te} {100*per})\n"
    append d "VD1 d1 0 {vdd}\n"
    set vecs {}
    foreach e $entries {
        lassign $e tag sub file
        set pins [lindex $e 3]
        if {![llength $pins]} { set pins [subckt_pins $file $sub] }
        foreach q {0 1} {
            set s lk${q}_$tag
            append d "VDD_$s $s 0 {vdd}\n"
            set conn {}
            foreach p $pins {
                switch -- [string toupper $p] {
                    CLK { lappend conn ck }
                    D { lappend conn [expr {$q ? "d1" : "0"}] }
                    Q { lappend conn q_$s }
                    VGND - VNB { lappend conn 0 }
                    VPWR - VPB - SET_B - RESET_B - SETB - RESETB { lappend conn $s }
                    default { lappend conn nc_${s}_$p }
                }
            }
            append d "XLK_$s [join $conn] $sub\n"
            lappend vecs $s
        }
    }
    # What the corner does to each device the cells and the kit flip-flops use: drain
    # current at |Vgs| = |Vds| = dev_vds (subthreshold), and at Vgs = 0 (off), by op.
    foreach {dev w} $bench::dev_check {
        set pol [expr {[string match *pfet* $dev] ? -1 : 1}]
        foreach {k vg} [list on $bench::dev_vds off 0] {
            append d "VDS_${dev}_$k dd_${dev}_$k 0 [expr {$pol * $bench::dev_vds}]\nVGS_${dev}_$k gg_${dev}_$k 0 [expr {$pol * $vg}]\n"
            append d "XDEV_${dev}_$k dd_${dev}_$k gg_${dev}_$k 0 0 sky130_fd_pr__$dev w=$w l=0.15\n"
        }
    }
    append d ".control\nop\n"
    foreach {dev w} $bench::dev_check {
        foreach k {on off} { append d "let id = abs(i(VDS_${dev}_$k))\necho dev $dev $k \$&id\n" }
    }
    # each transient: four periods, step cap P/200
    set bound [point_bound 800]
    set tags {}
    foreach pt $points {
        lassign $pt vdd per
        set te [expr {$per * $bench::edge_fo4 / double($bench::per_fo4)}]
        append d "alterparam vdd=$vdd\nalterparam per=$per\nalterparam te=$te\nreset\n"
        append d [spice_tran_bounded l[llength $tags] "[expr {$per / 200.0}] [expr {4 * $per}]" [expr {4 * $per}] $bound]
        lappend tags l[llength $tags]
        foreach s $vecs {
            append d "meas tran i_$s avg i(VDD_$s) from=[expr {3 * $per}] to=[expr {4 * $per}]\n"
            append d "meas tran q_$s find v(q_$s) at=[expr {4 * $per}]\n"
            append d "echo leak $vdd $s \$&i_$s \$&q_$s\n"
        }
        append d "destroy all\n"
    }
    append d ".endc\n.end\n"
    writefile [file join $dir leakage.sp] $d
    lassign [ngspice $dir leakage.sp] log secs
    foreach pt $points {tag why} [spice_tran_faults $log $tags] {
        if {$why ne ""} { error "leakage $corner, VDD [lindex $pt 0] V: $why (log: [file join $dir leakage.log])" }
    }
    set res {}
    set devs {}
    foreach line [split $log \n] {
        if {[regexp {^dev (\S+) (on|off) (\S+)\s*$} $line -> dev k i] && [string is double -strict $i]} { dict set devs $dev $k $i }
        # ngspice source current flows into the + terminal: supply power is -V*I
        # a copy whose Q did not settle to the rail of its D gives no figure
        if {[regexp {^leak (\S+) lk([01])_(\S+) (\S+) (\S+)\s*$} $line -> vdd q tag i vq] && [string is double -strict $i]
            && [string is double -strict $vq] && ($q ? $vq > 0.9 * $vdd : $vq < 0.1 * $vdd)} {
            dict set res $vdd $tag q$q [expr {-$vdd * $i}]
        }
    }
    return [list $res $devs $secs]
}
