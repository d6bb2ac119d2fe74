# A kit named wrongly stops `make` and `make test` at once, with one line naming what was
# looked for, not a Tcl trace: both run here with PDK_ROOT at a folder that holds a kit named
# `nokit` and no sky130A (and PDK, the kit's name where the machine sets one, as `nokit`),
# with an empty HOME.  Just inside: the same check target (`make env`) with the machine's own
# PDK_ROOT passes.
# usage: tclsh tests/check_kit_name.tcl   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
set root [file normalize build/tests/kit_name]
file delete -force $root
file mkdir $root/nokit $root/home
# a make started from make test must not inherit the outer make's flags or job server
set clean {}
foreach v {MAKEFLAGS MAKELEVEL MFLAGS MAKEOVERRIDES} { if {[info exists env($v)]} { dict set clean $v $env($v); unset env($v) } }
proc make_with {pdk_root pdk home args} {
    set saved {}
    foreach v {PDK_ROOT PDK HOME} { if {[info exists ::env($v)]} { dict set saved $v $::env($v) } }
    set ::env(PDK_ROOT) $pdk_root; set ::env(PDK) $pdk; set ::env(HOME) $home
    set rc [catch {exec make -C $::top {*}$args 2>@1} out opts]
    foreach v {PDK_ROOT PDK HOME} { if {[dict exists $saved $v]} { set ::env($v) [dict get $saved $v] } else { unset -nocomplain ::env($v) } }
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    return [list $code $out]
}
set want "hamsff: no sky130A under PDK_ROOT=$root (looked for $root/sky130A/libs.tech/magic/sky130A.magicrc)"
foreach goal {all test} {
    lassign [make_with $root nokit $root/home $goal] code out
    set lines [split [string trim $out] \n]
    set trace [regexp {while executing|invoked from within|can't read|no such file or directory} $out]
    set said [expr {[lsearch -exact $lines $want] >= 0}]
    record kit_named_nokit_stops_make_$goal [expr {$code != 0 && $said && !$trace && [llength $lines] <= 3}] \
        "make $goal with PDK_ROOT=$root (holds nokit only), PDK=nokit: exit $code, [llength $lines] lines: [join $lines { | }]"
}
lassign [make_with $env(PDK_ROOT) [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}] $root/home env] code out
record kit_named_right_passes_env [expr {$code == 0}] "make env with PDK_ROOT=$env(PDK_ROOT): exit $code[expr {$code ? ": [string range $out end-300 end]" : ""}]"
dict for {v x} $clean { set env($v) $x }
