# Does the Liberty depend on the simulation time step?  make test (char/run_all.tcl -check)
# characterises hamsffchar::stepcheck's cell and corner with every maximum time step scaled,
# and char/stepcheck.tcl compares that with the committed entry (lib/, whose freshness
# tests/check_lib_content.tcl checks): constraints within the search resolution (from
# lib/manifest.txt), delays and transitions within 1 %.
# usage: tclsh tests/check_char_step.tcl CELL...      One line per check: PASS|FAIL name detail.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source char/corners.tcl
source char/content.tcl
proc record {name ok detail} { puts "[expr {$ok ? "PASS" : "FAIL"}] $name $detail" }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
lassign $::hamsffchar::stepcheck cell corner scale
if {$cell ni $argv} { record char-step-check 0 "$cell (hamsffchar::stepcheck) is not among the cells checked"; exit 0 }
set dir build/char/stepcheck/${cell}_$corner
set pd [file normalize build/tests/char_step]
file mkdir $pd
set ref $pd/committed.frag
spit $ref [libcontent::entry_of [expr {[file exists lib/hamsff__$corner.lib] ? [slurp lib/hamsff__$corner.lib] : ""}] $cell]
set m [libcontent::manifest_read lib/manifest.txt]
set res [expr {[dict exists $m [list $corner $cell] figures resolution_by_slew] ? [dict get $m [list $corner $cell] figures resolution_by_slew] : ""}]
set ok [expr {[file size $ref] > 0 && [file exists $dir/$cell.frag] && $res ne ""}]
if {$ok} {
    catch {exec tclsh char/stepcheck.tcl $ref $dir/$cell.frag $res $dir.txt} line
    set line [lindex [split $line \n] 0]
} else {
    set line "no comparison: committed entry [expr {[file size $ref] ? "found" : "missing"}], step run [expr {[file exists $dir/$cell.frag] ? "done" : "missing (make liberty-check)"}], resolution [expr {$res ne "" ? $res : "not in lib/manifest.txt"}]"
}
record char-step-independent-$corner [expr {$ok && [string match "*same within the resolution" $line]}] "step x$scale: $line"

# Planted: the fine-step cell group with one hold value moved by 3 resolutions must be
# reported different; a delay moved by 3 % likewise (the genuine differences stay within 1 and 1 %).
if {$ok} {
    set fine [slurp $dir/$cell.frag]
    foreach {tag re scalef} {hold {timing_type : "hold_rising";} c delay {cell_rise \(} d} {
        set i [string first [string map {\\ ""} $re] $fine]
        if {$tag eq "delay"} { set i [string first "cell_rise (" $fine] }
        set j [string first "values(\"" $fine $i]
        set k [string first "," $fine $j]
        set v [string range $fine [expr {$j + 8}] [expr {$k - 1}]]
        set nv [expr {$scalef eq "c" ? $v + 3 * [lindex $res 0] : $v * 1.03}]
        spit $pd/$tag.frag "[string range $fine 0 [expr {$j + 7}]][format %.4g $nv][string range $fine $k end]"
        set rc [catch {exec tclsh char/stepcheck.tcl $ref $pd/$tag.frag $res $pd/$tag.txt} out]
        record char-step-planted-$tag-moved-caught [expr {$rc && [string match "*DIFFERENT*" $out]}] "first $tag value $v -> [format %.4g $nv]: [lindex [split $out \n] 0]"
    }
}
