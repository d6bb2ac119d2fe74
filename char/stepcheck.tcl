# Does a result depend on the simulation time step?  Compares the cell group of a normal
# characterisation with one whose every maximum time step was scaled (char/char.tcl's STEPSCALE
# argument; char/run_all.tcl runs hamsffchar::stepcheck with the build): every constraint value
# must agree within the search resolution (the bracket width) and every delay/transition
# within 1 %.
# usage: tclsh char/stepcheck.tcl REF.frag FINE.frag {RES...} OUT.txt   (RES: ns, one per related-pin slew index)
# writes OUT.txt (one summary line), prints it, exits 1 when the two differ.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tests liberty_reader.tcl]
lassign $argv fa fb res out
if {$out eq ""} { puts stderr "usage: tclsh char/stepcheck.tcl REF.frag FINE.frag RESOLUTION-ns OUT.txt"; exit 2 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc cellgroup {f} { libr::lib_parse "library (x) \{\n[slurp $f]\n\}" }
set A [lindex [libr::lib_find [cellgroup $fa] cell] 0]
set B [lindex [libr::lib_find [cellgroup $fb] cell] 0]
set cell [lindex [dict get $A args] 0]
set worst_c 0; set worst_d 0; set wc ""; set wd ""; set n 0
foreach pa [libr::lib_find $A pin] pb [libr::lib_find $B pin] {
    foreach ta [libr::lib_find $pa timing] tb [libr::lib_find $pb timing] {
        set tt [libr::lib_attr $ta timing_type]
        foreach ga [dict get $ta groups] gb [dict get $tb groups] {
            set k [dict get $ga type]
            set ra [lindex [libr::lib_table $ga] 2]; set rb [lindex [libr::lib_table $gb] 2]
            # a 1-D table (min_pulse_width) is one row per related-pin slew
            if {[llength [lindex $ra 0]] == 1} { set ra [lmap x $ra {list $x}]; set rb [lmap x $rb {list $x}] }
            set r 0
            foreach rowa $ra rowb $rb { foreach x $rowa y $rowb {
                incr n
                if {[string match *constraint $k]} {
                    # in resolutions of the row's related-pin slew
                    set d [expr {abs(double($x) - $y) / [lindex $res [expr {min($r, [llength $res] - 1)}]]}]
                    if {$d > $worst_c} { set worst_c $d; set wc "[lindex [dict get $pa args] 0] $tt $k: $x vs $y" }
                } else {
                    set d [expr {abs(double($x) - $y) / max(abs(double($x)), 1e-12)}]
                    if {$d > $worst_d} { set worst_d $d; set wd "[lindex [dict get $pa args] 0] $tt $k: $x vs $y" }
                }
            } ; incr r }
        }
    }
}
set ok [expr {$worst_c <= 1.0 && $worst_d <= 0.01}]
set line [format "stepcheck %s: %d values; constraints differ by at most %.2f resolutions (%s ns by related-pin slew; %s), delays/transitions by %.2f %% (%s): %s" \
    $cell $n $worst_c $res $wc [expr {100 * $worst_d}] $wd [expr {$ok ? "same within the resolution" : "DIFFERENT"}]]
set f [open $out w]; puts $f $line; close $f
puts $line
exit [expr {!$ok}]
