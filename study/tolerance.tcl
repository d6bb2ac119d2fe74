# The toggle bench's loosened transient tolerances against the tight set, on one schematic
# at one supply: the same deck run twice, only the .options line differs.
# usage: tclsh study/tolerance.tcl CELL CORNER VDD OUTDIR   (prints toggles/reason per set)
source [file join [file dirname [info script]] study.tcl]
lassign $argv cell corner vdd outdir
study::corners
set loose ".options method=gear reltol=1e-3 abstol=1e-14 vntol=1e-6 gmin=1e-15"
set dir [file normalize $outdir]
file mkdir $dir
set net [file join $dir v.spice]
study::variant $cell [study::candidate {all {nlvt 0.52 0.15 p 0.84 0.15}}] base $net
lassign [bench::fo4_table $corner [list $vdd 0.6] [file join $dir fo4]] fo
set per [expr {$bench::per_fo4 * [lindex [dict get $fo $vdd] 0]}]
set tag [string map {hamsff__ ""} $cell]
foreach {name opts} [list loose $loose tight $bench::options] {
    set bench::tran_options $opts
    lassign [bench::toggle_run $corner [file join $dir $name] [list [list $tag ${cell}__base $net [study::pins $cell]]] [list [list $vdd $per]]] res secs
    set r [dict get $res $vdd $tag]
    puts "$name: toggles [dict get $r toggles] ([dict get $r reason]), energy [format %.3g [dict get $r energy]] J, [format %.0f $secs] s  ($opts)"
}
