# Does a result depend on the simulation time step?  Re-characterises one cell at one corner
# with every maximum time step scaled by SCALE (char/char.tcl reads CHAR_STEP_SCALE) and
# compares its cell group with the one of the normal build (build/char/<corner>/<cell>.frag):
# every constraint value must agree within the search resolution (2 % of the smallest CLK->Q,
# the bracket width) and every delay/transition within 1 %.
# usage: tclsh char/stepcheck.tcl CELL CORNER ?SCALE?      (default SCALE 0.5)
# writes build/char/stepcheck/<cell>_<corner>.txt and prints its summary line.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source char/corners.tcl
source tests/liberty_reader.tcl
lassign $argv cell corner scale
if {$scale eq ""} { set scale 0.5 }
set ref build/char/$corner/$cell.frag
if {![file exists $ref]} { puts stderr "stepcheck: no $ref (make liberty-build first)"; exit 1 }
set dir build/char/stepcheck/${cell}_$corner
file mkdir $dir
set env(CHAR_STEP_SCALE) $scale
exec tclsh char/char.tcl $cell build/cells/$cell/${cell}_rc.spice $corner $dir build/char/index/$corner.tcl >@ stdout 2>@ stderr
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc cellgroup {f} { libr::lib_parse "library (x) \{\n[slurp $f]\n\}" }
set A [lindex [libr::lib_find [cellgroup $ref] cell] 0]
set B [lindex [libr::lib_find [cellgroup $dir/$cell.frag] cell] 0]
set data [slurp build/char/$corner/$cell.data]
set res [dict get $data resolution]
set worst_c 0; set worst_d 0; set wc ""; set wd ""; set n 0
foreach pa [libr::lib_find $A pin] pb [libr::lib_find $B pin] {
    foreach ta [libr::lib_find $pa timing] tb [libr::lib_find $pb timing] {
        set tt [libr::lib_attr $ta timing_type]
        foreach ga [dict get $ta groups] gb [dict get $tb groups] {
            set k [dict get $ga type]
            set va [concat {*}[lindex [libr::lib_table $ga] 2]]; set vb [concat {*}[lindex [libr::lib_table $gb] 2]]
            foreach x $va y $vb {
                incr n
                if {[string match *constraint $k]} {
                    set d [expr {abs($x - $y)}]
                    if {$d > $worst_c} { set worst_c $d; set wc "[lindex [dict get $pa args] 0] $tt $k: $x vs $y" }
                } else {
                    set d [expr {abs($x - $y) / max(abs($x), 1e-12)}]
                    if {$d > $worst_d} { set worst_d $d; set wd "[lindex [dict get $pa args] 0] $tt $k: $x vs $y" }
                }
            }
        }
    }
}
set ok [expr {$worst_c <= $res && $worst_d <= 0.01}]
set line [format "stepcheck %s %s step x%s: %d values; constraints differ by at most %.4g ns (resolution %s ns; %s), delays/transitions by %.2f %% (%s): %s" \
    $cell $corner $scale $n $worst_c $res $wc [expr {100 * $worst_d}] $wd [expr {$ok ? "same within the resolution" : "DIFFERENT"}]]
set f [open build/char/stepcheck/${cell}_$corner.txt w]; puts $f $line; close $f
puts $line
exit [expr {!$ok}]
