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
foreach corner $il {
    if {![file exists build/char/index/$corner.tcl] || [file mtime build/char/index/$corner.tcl] < $isrc} {
        if {[catch {exec tclsh char/index.tcl $corner build/char/index >@ stdout 2>@ stderr} err]} { puts stderr "run_all: index of $corner failed: $err"; exit 1 }
    }
}
# 2. cells
set newest [newest {char/char.tcl char/corners.tcl tech/hamsff_tech.tcl cells/cells.tcl}]
set jl {}
set kitnet $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
foreach corner $corners {
    set ix build/char/index/$corner.tcl
    set todo {}
    foreach c $cells { lappend todo $c build/cells/$c/${c}_rc.spice build/char/$corner }
    if {$kit} { foreach c {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1} { lappend todo $c $kitnet build/char_kit/$corner } }
    foreach {c net dir} $todo {
        if {![file exists $net]} { puts stderr "run_all: no netlist $net (run make cells)"; exit 1 }
        set res [expr {[file exists $dir/$c.fail] ? "$dir/$c.fail" : "$dir/$c.frag"}]
        if {[file exists $res] && [file mtime $res] >= max($newest, [file mtime $net], [file mtime $ix])} { continue }
        lappend jl [list $c $net $corner $dir $ix]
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
foreach corner $corners {
    exec tclsh char/write_lib.tcl $corner build/char/$corner build/lib/hamsff__$corner.lib build/char/index/$corner.tcl {*}$cells
}
