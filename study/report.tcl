# Tables of the device study (Markdown) from the CSVs of study/run.tcl.
# usage: tclsh study/report.tcl DIR...  -> per candidate and cell: lowest toggling supply per
# corner and at the worst corner, energy and clock-to-Q at 0.5 V tt, minimum-energy point
# at tt, leakage at 0.5 V tt (Q=0 / Q=1), area estimate; kit rows beside.
source [file join [file dirname [info script]] summary.tcl]

proc fmtv {x} { expr {$x eq "" ? "-" : [format %.3g $x]} }
proc fe {x s} { expr {$x eq "" ? "-" : [format %.3g [expr {$x / $s}]]} }
lassign [study::load $argv] data leak
# candidate specs of every study/cand_*.tcl (for the area estimate)
set ::cands {}
foreach f [glob -directory [file dirname [info script]] cand_*.tcl] { set ::cands [dict merge $::cands [bench::readfile $f]] }
set corners {}
dict for {cand cells} $data { dict for {cell cs} $cells { foreach c [dict keys $cs] { if {$c ni $corners} { lappend corners $c } } } }
set order {tt ss ff sf fs tt_m40 tt_n40C ss_m40 ss_n40C tt_125 ss_125}
set corners [lsearch -all -inline -not -exact [concat [lmap c $order {expr {$c in $corners ? $c : ""}}] {}] ""]
puts "| candidate | cell | [join $corners { | }] | worst | E at 0.5 V tt (fJ) | CLK->Q at 0.5 V tt (us) | min-energy point tt (V, fJ) | leakage 0.5 V tt Q=0 / Q=1 (pW) | area est. (um2) |"
puts "|---|---|[string repeat ---| [llength $corners]]---|---|---|---|---|---|"
dict for {cand cells} $data {
    dict for {cell cs} $cells {
        set lows {}
        foreach c $corners {
            lappend lows [expr {[dict exists $cs $c] ? [study::lowest [dict get $cs $c]] : ""}]
        }
        set worst [expr {"" in $lows || ![llength $lows] ? "-" : [tcl::mathfunc::max {*}$lows]}]
        set e - ; set t - ; set m -
        if {[dict exists $cs tt 0.5]} {
            set r [dict get $cs tt 0.5]
            set e [expr {[dict get $r toggles] ? [fe [dict get $r energy] 1e-15] : "fails"}]
            set t [expr {[dict get $r toggles] ? [fe [study::tcq $r] 1e-6] : "-"}]
            set mm [study::mep [dict get $cs tt]]
            if {[llength $mm]} { set m "[lindex $mm 0], [fe [lindex $mm 1] 1e-15]" }
        }
        set l -
        if {[dict exists $leak $cand $cell]} { set lr [dict get $leak $cand $cell]; set l "[fe [dict get $lr leak_q0] 1e-12] / [fe [dict get $lr leak_q1] 1e-12]" }
        set a -
        if {$cand ne "kit" && [catch {set a [format %.1f [study::area $cell [study::candidate [dict get $::cands $cand]]]]}]} { set a - }
        puts "| $cand | [string map {hamsff__ ""} $cell] | [join [lmap x $lows {expr {$x eq "" ? "-" : $x}}] { | }] | $worst | $e | $t | $m | $l | $a |"
    }
}
