# Characterise every cell at every Liberty corner (one ngspice session per cell and
# corner, JOBS at a time) and assemble build/lib/hamsff__<corner>.lib.
# usage: tclsh char/run_all.tcl JOBS [-kit] CELL...
#   -kit  also characterise sky130_fd_sc_hd__dfxtp_1 and __dfrtp_1 from the kit's
#         netlists into build/char_kit/<corner>/ (for reports/liberty.md only).
# First each corner's slew/load index is measured on kit cells (char/index.tcl, into
# build/char/index/<corner>.tcl).  A cell/corner is re-run only when its result is older
# than its netlist, its index or the characteriser; a clean build (CI) re-characterises
# everything.  The CPU time of every session is in build/char/cpu.txt (not committed).
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source char/corners.tcl
set cells [lassign $argv jobs]
set kit 0
if {[lindex $cells 0] eq "-kit"} { set kit 1; set cells [lrange $cells 1 end] }
set corners [dict keys $::hamsff::liberty_corners]
proc newest {files} { set n 0; foreach s $files { set n [expr {max($n, [file mtime $s])}] }; return $n }
# 1. indices
set isrc [newest {char/index.tcl char/corners.tcl tech/hamsff_tech.tcl}]
set il {}
foreach corner $corners {
    set f build/char/index/$corner.tcl
    if {![file exists $f] || [file mtime $f] < $isrc} { lappend il $corner }
}
file mkdir build/char/index
if {[llength $il]} {
    # one small ngspice session per corner, JOBS at a time
    if {[catch {exec xargs -P $jobs -I@ tclsh char/index.tcl @ build/char/index << [join $il \n] >@ stdout 2>@ stderr} err]} { puts stderr "run_all: an index measurement failed: $err"; exit 1 }
}
# 2. cells
set newest [newest {char/char.tcl char/corners.tcl tech/hamsff_tech.tcl cells/cells.tcl}]
set jl {}
set kitnet $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
source scripts/stated_supply.tcl
# The cells of a corner: all, or under the rule "stated" those whose stated lowest supply
# (reports/stated_supply.csv) is at or below the corner's VDD.
proc corner_cells {corner cells} {
    lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd rule
    if {$rule ne "stated"} { return $cells }
    return [lmap c $cells {set s [stated::supply $c]; expr {$s ne "" && $s <= $vdd + 1e-9 ? $c : [continue]}}]
}
foreach corner $corners {
    set ix build/char/index/$corner.tcl
    set todo {}
    foreach c [corner_cells $corner $cells] { lappend todo $c build/cells/$c/${c}_rc.spice build/char/$corner }
    if {$kit} { foreach c {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1} { lappend todo $c $kitnet build/char_kit/$corner } }
    foreach {c net dir} $todo {
        if {![file exists $net]} { puts stderr "run_all: no netlist $net (run make cells)"; exit 1 }
        set res [expr {[file exists $dir/$c.fail] ? "$dir/$c.fail" : "$dir/$c.frag"}]
        if {[file exists $res] && [file mtime $res] >= max($newest, [file mtime $net], [file mtime $ix])} { continue }
        lappend jl [list $c $net $corner $dir $ix]
    }
}
# the time-step check: one cell/corner again at a scaled step (compared below)
lassign $::hamsffchar::stepcheck sc_cell sc_corner sc_scale
set sc_dir build/char/stepcheck/${sc_cell}_$sc_corner
if {$sc_cell in $cells} {
    set net build/cells/$sc_cell/${sc_cell}_rc.spice
    set ix build/char/index/$sc_corner.tcl
    if {![file exists $sc_dir/$sc_cell.frag] || [file mtime $sc_dir/$sc_cell.frag] < max($newest, [file mtime $net], [file mtime $ix])} {
        lappend jl [list $sc_cell $net $sc_corner $sc_dir $ix $sc_scale]
    }
}
# longest first: set/reset cells before plain ones
set jl [concat [lsearch -all -inline $jl *dfbbp*] [lsearch -all -inline -not $jl *dfbbp*]]
set t0 [clock seconds]
if {[llength $jl]} {
    file mkdir build/char
    set f [open build/char/jobs.txt w]; foreach j $jl { puts $f [join $j " "] }; close $f
    puts "run_all: [llength $jl] cell/corner runs, $jobs at a time"
    set rc [catch {exec xargs -P $jobs -L 1 tclsh char/char.tcl < build/char/jobs.txt >@ stdout 2>@ stderr} err]
    if {$rc} { puts stderr "run_all: characterisation failed: $err"; exit 1 }
    puts "run_all: [expr {[clock seconds] - $t0}] s wall"
}
if {$sc_cell in $cells} {
    set d [open build/char/$sc_corner/$sc_cell.data]; set res [dict get [read $d] resolution_by_slew]; close $d
    catch {exec tclsh char/stepcheck.tcl build/char/$sc_corner/$sc_cell.frag $sc_dir/$sc_cell.frag $res $sc_dir.txt} out
    puts "run_all: $out"
}
# CPU per cell/corner and the total (build/ only: it changes every run)
set tot 0; set n 0
set f [open build/char/cpu.txt w]
foreach corner $corners { foreach c $cells {
    set d build/char/$corner/$c.data
    if {![file exists $d]} continue
    set h [open $d]; set dd [read $h]; close $h
    puts $f "$corner $c [dict get $dd cpu_seconds] s CPU, [dict get $dd transients] transients"
    set tot [expr {$tot + [dict get $dd cpu_seconds]}]; incr n
}}
puts $f "total $tot s CPU over $n cell/corner runs"
close $f
puts "run_all: $tot s CPU over $n cell/corner runs (build/char/cpu.txt)"
# A cell may be left out of a corner where it does not work only below its stated lowest
# supply; at or above it, that is a broken cell.
set broken {}
foreach corner $corners {
    set vdd [lindex [dict get $::hamsff::liberty_corners $corner] 2]
    foreach c [corner_cells $corner $cells] {
        if {![file exists build/char/$corner/$c.fail]} continue
        set s [stated::supply $c]
        if {$s eq "" || $s <= $vdd + 1e-9} { lappend broken "$c at $corner (stated lowest supply [expr {$s eq "" ? "unknown" : "$s V"}]): [lindex [split [string trim [read [set h [open build/char/$corner/$c.fail]]]] \n] 0][close $h]" }
    }
}
if {[llength $broken]} { puts stderr "run_all: cells that do not work at or above their stated lowest supply:\n  [join $broken "\n  "]"; exit 1 }
foreach corner $corners {
    exec tclsh char/write_lib.tcl $corner build/char/$corner build/lib/hamsff__$corner.lib build/char/index/$corner.tcl {*}[corner_cells $corner $cells]
}
