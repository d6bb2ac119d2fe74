# The dense-cell generator (layout/hamsff_dense.tcl) refuses what it cannot draw clean,
# naming the cause, instead of drawing it.  For the first dense cell (its script holds
# "style dense"), copies of its layout script in build/faults/dense/ are drawn by Magic:
#   - the script as committed builds (the harness itself works);
#   - planted: a pfet wider than the band between the gate-contact row and the rail,
#     an L too long for the contact-to-gate step, two gate columns side by side, a gate
#     column with two gate nets, and the rows without their free {s} columns (10 sites:
#     the router must stop and name the nodes still too near, not draw a short).
# usage: tclsh tests/check_dense.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

set dense [lmap c [lsort $argv] {expr {[file exists cells/$c/$c.tcl] && [string match "*style dense*" [slurp cells/$c/$c.tcl]] ? $c : [continue]}}]
if {![llength $dense]} { record dense-cell-present 0 "none of [llength $argv] cells is drawn with style dense"; exit 0 }
set cell [lindex $dense 0]
set script [slurp cells/$cell/$cell.tcl]
set dir [file normalize build/faults/dense]
file delete -force $dir
file mkdir $dir
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# Draw SCRIPT in Magic: {ok message} (ok: the cell was drawn).
proc draw {tag text} {
    global dir top magic cell
    spit $dir/$tag.tcl $text
    spit $dir/$tag.driver.tcl [string map [list @TOP@ $top @S@ $dir/$tag.tcl @C@ ${cell}_$tag] {
        if {[catch {
            source @TOP@/layout/hamsff_layout.tcl
            rename hamsff::cell hamsff::cell_as_drawn
            proc hamsff::cell {name args} { hamsff::cell_as_drawn @C@ {*}$args }
            source @S@
        } e]} { puts "DRAW-ERROR: [lindex [split $e \n] 0]" } else { puts "DRAW-OK" }
        quit -noprompt
    }]
    catch {exec {*}$magic $dir/$tag.driver.tcl 2>@1} out
    if {[regexp -line {^DRAW-ERROR: (.*)$} $out -> e]} { return [list 0 $e] }
    if {[regexp -line {^DRAW-OK} $out]} { return [list 1 ""] }
    return [list 0 "no result: [string range $out end-200 end]"]
}

lassign [draw asis $script] ok e
record dense-asis-draws $ok [expr {$ok ? "$cell drawn from a copy of its script" : $e}]

# planted: the cell's options with other devices
proc with_devices {script devices} {
    return [regsub {\{style dense} $script "\{devices {$devices} style dense"]
}
set cases [list \
    wide-pfet [with_devices $script {default {p {pfet_01v8_hvt 0.95 0.15}}}] {*p W=0.95 above*band*} \
    long-gate [with_devices $script {default {n {nfet_01v8 0.52 0.25}}}] {*L=0.25 above*half pitch*} \
    gates-side-by-side [regsub {\{c m1 m1\} \{g clkb clkb\}} $script {{g clkb clkb}}] {*two gate columns side by side*} \
    two-gate-nets [regsub {\{g CLK CLK\}} $script {{g CLK D}}] {*needs one gate net*} \
    no-free-columns [string map {"{s}" ""} $script] {*dense router: nets still too near*}]
foreach {tag text want} $cases {
    if {$text eq $script} { record dense-fault-$tag-refused 0 "the planted edit did not apply to $cell's script"; continue }
    lassign [draw $tag $text] ok e
    record dense-fault-$tag-refused [expr {!$ok && [string match $want $e]}] [expr {$ok ? "drawn (not refused)" : $e}]
}
