# Q while an asynchronous input holds it, on the hand-written schematics:
# SET_B or RESET_B (or both) held low from t = 0 while CLK toggles and D toggles at half the
# clock rate (every CLK edge meets a new D); Q drives four kit inv_1 inputs.  Q must stay
# within 10 % of its rail from the end of the first clock period on.  One ngspice session
# per corner/supply point holds every schematic named and every hold case.
# usage: tclsh study/glitch.tcl OUTDIR SPICEFILE:SUBCKT ...   (prints one line per case)
source [file join [file dirname [info script]] study.tcl]

namespace eval glitch {
    # {corner-section temperature VDD clock-period edge}
    variable points {
        {tt 27 1.8 10e-9 100e-12}
        {ss 27 1.6 10e-9 100e-12}
        {tt 27 0.5 20e-6 200e-9}
        {ss 27 0.5 20e-6 200e-9}
    }
    # hold case: SET_B RESET_B levels (1 = VDD) and the Q they give
    variable cases {
        reset {1 0 0}
        set   {0 1 1}
        both  {0 0 1}
    }
    variable ncyc 8
}

proc glitch::run {outdir nets} {
    variable points; variable cases; variable ncyc
    set results {}
    set k 0
    foreach pt $points {
        lassign $pt section temp vdd per edge
        set dir [file join $outdir p$k]
        bench::deckdir $dir
        set d "* glitch check $section $temp C $vdd V\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $temp\n"
        append d "$bench::tran_options\n.include $bench::kit_spice\n"
        foreach n $nets { append d ".include [file normalize [lindex [split $n :] 0]]\n" }
        append d "VDD vdd 0 $vdd\nVSS vss 0 0\n"
        append d "VCK ck 0 PULSE(0 $vdd [expr {$per / 2}] $edge $edge [expr {$per / 2 - $edge}] $per)\n"
        # D toggles at half the clock rate, a quarter period before each rising edge
        append d "VD dd 0 PULSE(0 $vdd [expr {$per / 4}] $edge $edge [expr {$per - $edge}] [expr {2 * $per}])\n"
        set vecs {}
        foreach n $nets {
            lassign [split $n :] file sub
            set file [file normalize $file]
            foreach {cname lv} $cases {
                lassign $lv sb rb q
                set tag ${sub}_$cname
                set conn {}
                foreach p [bench::subckt_pins $file $sub] {
                    switch -- [string toupper $p] {
                        CLK { lappend conn ck } D { lappend conn dd } Q { lappend conn q_$tag }
                        SET_B { lappend conn [expr {$sb ? "vdd" : "vss"}] }
                        RESET_B { lappend conn [expr {$rb ? "vdd" : "vss"}] }
                        VGND - VNB { lappend conn 0 } VPWR - VPB { lappend conn vdd }
                    }
                }
                append d "X_$tag [join $conn] $sub\n"
                foreach j {1 2 3 4} { append d "XL${j}_$tag q_$tag 0 0 vdd vdd l${j}_$tag sky130_fd_sc_hd__inv_1\n" }
                lappend vecs [list $tag $sub $cname $q]
            }
        }
        set tstop [expr {$ncyc * $per}]
        append d ".control\ntran [expr {$edge / 10}] $tstop\n"
        foreach v $vecs {
            lassign $v tag
            append d "meas tran mx_$tag max v(q_$tag) from=$per to=$tstop\nmeas tran mn_$tag min v(q_$tag) from=$per to=$tstop\n"
            append d "echo hold $tag \$&mx_$tag \$&mn_$tag\n"
        }
        append d ".endc\n.end\n"
        bench::writefile [file join $dir glitch.sp] $d
        lassign [bench::ngspice $dir glitch.sp] log secs
        set got {}
        foreach line [split $log \n] { if {[regexp {^hold (\S+) (\S+) (\S+)} $line -> tag mx mn]} { dict set got $tag [list $mx $mn] } }
        foreach v $vecs {
            lassign $v tag sub cname q
            if {![dict exists $got $tag]} { lappend results [list $section $vdd $sub $cname "" "" FAIL] ; continue }
            lassign [dict get $got $tag] mx mn
            # Q must stay within 10 % of its rail: below 0.1 VDD for 0, above 0.9 VDD for 1
            set ok [expr {$q ? $mn >= 0.9 * $vdd : $mx <= 0.1 * $vdd}]
            lappend results [list $section $vdd $sub $cname $mx $mn [expr {$ok ? "ok" : "FAIL"}]]
        }
        incr k
    }
    return $results
}

if {[info exists argv0] && [file tail $argv0] eq "glitch.tcl"} {
    set outdir [file normalize [lindex $argv 0]]
    puts "| corner | VDD | cell | held | Q max (V) | Q min (V) | within 10 % |"
    puts "|---|---|---|---|---|---|---|"
    foreach r [glitch::run $outdir [lrange $argv 1 end]] {
        lassign $r c v sub cname mx mn ok
        puts "| $c | $v | $sub | $cname | [expr {$mx eq "" ? "-" : [format %.3f $mx]}] | [expr {$mn eq "" ? "-" : [format %.3f $mn]}] | $ok |"
    }
}
