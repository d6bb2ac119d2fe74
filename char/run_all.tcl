# Characterise every cell at every Liberty corner (one ngspice session per cell and
# corner, JOBS at a time) and assemble build/lib/hamsff__<corner>.lib.
# usage: tclsh char/run_all.tcl JOBS [-kit] CELL...
#   -kit  also characterise sky130_fd_sc_hd__dfxtp_1 and __dfrtp_1 from the kit's
#         netlists into build/char_kit/<corner>/ (for reports/liberty.md only).
# A cell/corner is re-run only when its result is older than its netlist or the
# characteriser; a clean build (CI) therefore re-characterises everything.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
set cells [lassign $argv jobs]
set kit 0
if {[lindex $cells 0] eq "-kit"} { set kit 1; set cells [lrange $cells 1 end] }
# what a cell group depends on besides its netlist (report and assembly scripts excluded)
set srcs {char/char.tcl char/corners.tcl tech/hamsff_tech.tcl}
set newest 0
foreach s $srcs { set newest [expr {max($newest, [file mtime $s])}] }
set jl {}
set kitnet $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
foreach corner [dict keys $::hamsff::liberty_corners] {
    set todo {}
    foreach c $cells { lappend todo $c build/cells/$c/${c}_rc.spice build/char/$corner }
    if {$kit} { foreach c {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1} { lappend todo $c $kitnet build/char_kit/$corner } }
    foreach {c net dir} $todo {
        if {![file exists $net]} { puts stderr "run_all: no netlist $net (run make cells)"; exit 1 }
        set frag $dir/$c.frag
        if {[file exists $frag] && [file mtime $frag] >= max($newest, [file mtime $net])} { continue }
        lappend jl [list $c $net $corner $dir]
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
foreach corner [dict keys $::hamsff::liberty_corners] {
    exec tclsh char/write_lib.tcl $corner build/char/$corner build/lib/hamsff__$corner.lib {*}$cells
}
