# FO4 delay of sky130_fd_sc_hd__inv_1 (each stage drives four inv_1 inputs) per VDD, one
# ngspice session per corner.  Two passes per VDD inside .control: a generous window to
# find the delay, then twice a window of 100 x delay with input edges of one delay.
# usage (sourced): bench::fo4 corner supplies dir -> dict vdd {fo4 secs}
source [file join [file dirname [info script]] common.tcl]

# A first window for the FO4 search at VDD v (s): ~2.5x per 50 mV below 1 V, with margin.
proc bench::guess_window {v} { return [expr {max(20e-9, 20e-9 * pow(3, (1.0 - $v) / 0.05))}] }

proc bench::fo4 {corner supplies dir} {
    deckdir $dir
    set d "* FO4 of sky130_fd_sc_hd__inv_1, corner $corner\n.param vdd=1.8 tw=1n te=1p\n"
    append d "[lib_line $corner]\n$bench::options\n[includes {}]"
    append d "VDD vdd 0 {vdd}\nVIN in 0 PULSE(0 {vdd} {tw} {te} {te} {tw} {4*tw})\n"
    set prev in
    for {set s 0} {$s < 4} {incr s} {
        append d "X$s $prev 0 0 vdd vdd n$s sky130_fd_sc_hd__inv_1\n"
        foreach k {a b c} { append d "X$s$k $prev 0 0 vdd vdd d$s$k sky130_fd_sc_hd__inv_1\n" }
        set prev n$s
    }
    append d ".control\n"
    # each pass: three windows long, step cap window/500
    set bound [point_bound 1500]
    set tags {}
    set prev ""
    foreach v [lsort -real -decreasing $supplies] {
        set vh [expr {$v / 2.0}]
        # pass 1: a generous window (wider than the ~2.5x per 50 mV seen below 1 V): from
        # the FO4 just measured at the supply above (so a cold corner, ten times slower,
        # scales with it), or at the top from a fixed guess
        set w [guess_window $v]
        if {$prev eq ""} {
            append d "let w1 = $w\n"
        } else {
            append d "let w1 = 100*(tr+tf)*[expr {$w / [guess_window $prev]}]\n"
        }
        set prev $v
        append d "let te1 = w1/1000\nlet ts1 = w1/500\nlet tstop1 = 3*w1\n"
        append d "alterparam vdd=$v\nalterparam tw=\$&w1\nalterparam te=\$&te1\nreset\n"
        append d [spice_tran_bounded f${v}_1 "\$&ts1 \$&tstop1" "\$&tstop1" $bound]
        lappend tags f${v}_1
        append d "meas tran tr trig v(n1) val=$vh fall=1 targ v(n2) val=$vh rise=1\n"
        append d "meas tran tf trig v(n1) val=$vh rise=1 targ v(n2) val=$vh fall=1\n"
        foreach pass {2 3} {
            append d "let twv = 50*(tr+tf)\nlet tev = (tr+tf)/2\nlet ts = twv/500\nlet tstop = 3*twv\n"
            append d "alterparam tw=\$&twv\nalterparam te=\$&tev\nreset\n"
            append d [spice_tran_bounded f${v}_$pass "\$&ts \$&tstop" "\$&tstop" $bound]
            lappend tags f${v}_$pass
            append d "meas tran tr trig v(n1) val=$vh fall=1 targ v(n2) val=$vh rise=1\n"
            append d "meas tran tf trig v(n1) val=$vh rise=1 targ v(n2) val=$vh fall=1\n"
        }
        append d "echo fo4 $v \$&tr \$&tf\n"
    }
    append d ".endc\n.end\n"
    writefile [file join $dir fo4.sp] $d
    lassign [ngspice $dir fo4.sp] log secs
    # a pass that reached its time-point bound fails the run (the session ends there, so it
    # would otherwise cut the measured range short)
    set faults [spice_tran_faults $log $tags]
    dict for {tag why} $faults {
        if {[string match "time-point bound*" $why]} { error "FO4 $corner, VDD [string range [lindex [split $tag _] 0] 1 end] V: $why (log: [file join $dir fo4.log])" }
    }
    set got {}
    foreach line [split $log \n] {
        if {[regexp {^fo4 (\S+) (\S+) (\S+)\s*$} $line -> v tr tf]} { dict set got $v [list $tr $tf] }
    }
    # measured from the top down to the first supply where the chain no longer switches
    # cleanly (no delay, or a negative one); below it nothing counts as measured
    set res {}
    foreach v [lsort -real -decreasing $supplies] {
        if {![dict exists $got $v]} break
        lassign [dict get $got $v] tr tf
        if {![string is double -strict $tr] || ![string is double -strict $tf] || $tr <= 0 || $tf <= 0} break
        # a measured supply's three passes ran to their ends
        foreach pass {1 2 3} {
            set why [dict get $faults f${v}_$pass]
            if {$why ne ""} { error "FO4 $corner, VDD $v V, pass $pass: $why (log: [file join $dir fo4.log])" }
        }
        dict set res $v [expr {($tr + $tf) / 2.0}]
    }
    return [list $res $secs]
}

if {[info exists argv0] && [file tail $argv0] eq "fo4.tcl"} {
    lassign $argv corner
    lassign [bench::fo4 $corner $::hamsff::sweep_supplies [file join $::top build bench fo4_$corner]] res secs
    foreach {v d} $res { puts "$corner $v [format %.4g $d]" }
    puts "session ${secs}s"
}
