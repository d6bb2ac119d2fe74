# The Liberty build, by content (char/content.tcl).
# usage: tclsh char/run_all.tcl JOBS [-kit] CELL...      make, make liberty
#        tclsh char/run_all.tcl -check JOBS CELL...      make test
#
# Every cell/corner pair has its own run folder build/char/<corner>/<cell>/ (its deck, its
# .spiceinit, its result CELL.frag or CELL.fail, CELL.data, and inputs.tcl: the digest of
# what the result was made from; origin: simulated or committed).  First each corner's
# slew/load index is measured on kit cells (char/index.tcl), again only when its sources
# changed.  Then:
#   build   every pair the corner's file holds gets a result for its current inputs: kept
#           from an earlier run, taken from the committed entry where lib/manifest.txt
#           records the same inputs and the entry's text is unedited, else characterised
#           (char/char.tcl, one ngspice session, JOBS at a time).  Writes
#           build/lib/hamsff__<corner>.lib and build/lib/manifest.txt.
#   -check  the fixed selection of pairs (libcontent::selection) is characterised in full
#           (a result simulated earlier from the same inputs is kept), and the time-step
#           check's pair once more at a scaled step (build/char/stepcheck/).
#           tests/check_lib_content.tcl and tests/check_char_step.tcl judge them.
#   -kit    also characterise sky130_fd_sc_hd__dfxtp_1 and __dfrtp_1 from the kit's netlists
#           into build/char_kit/<corner>/<cell>/ (by hand only, not part of make).
# The CPU time of every session run is in build/char/cpu.txt (not committed).
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source char/corners.tcl
source char/content.tcl
source scripts/stated_supply.tcl
set check 0
if {[lindex $argv 0] eq "-check"} { set check 1; set argv [lrange $argv 1 end] }
set cells [lassign $argv jobs]
set kit 0
if {[lindex $cells 0] eq "-kit"} { set kit 1; set cells [lrange $cells 1 end] }
if {![string is integer -strict $jobs] || $jobs < 1 || ![llength $cells]} {
    puts stderr "usage: tclsh char/run_all.tcl ?-check? JOBS ?-kit? CELL..."; exit 2
}
set corners [dict keys $::hamsff::liberty_corners]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }

# ---- 1. indices, re-measured when their sources change ------------------------------------
file mkdir build/char/index
set il {}
foreach corner $corners {
    set d [digest::sha_text [list [digest::sha_file char/index.tcl] [digest::sha_file char/corners.tcl] \
        $corner [dict get $::hamsff::liberty_corners $corner]]]
    set f build/char/index/$corner
    if {![file exists $f.tcl] || ![file exists $f.inputs] || [slurp $f.inputs] ne $d} { lappend il $corner; dict set idx_inputs $corner $d }
}
if {[llength $il]} {
    # one small ngspice session per corner, each in its own folder (build/char/index/<corner>.work)
    foreach corner $il { file delete build/char/index/$corner.tcl build/char/index/$corner.inputs }
    if {[catch {exec xargs -P $jobs -I@ tclsh char/index.tcl @ build/char/index << [join $il \n] >@ stdout 2>@ stderr} err]} { puts stderr "run_all: an index measurement failed: $err"; exit 1 }
    foreach corner $il { spit build/char/index/$corner.inputs [dict get $idx_inputs $corner] }
}

# ---- 2. the pairs and their inputs --------------------------------------------------------
set holds [libcontent::holds $cells]
foreach c $cells {
    if {![file exists build/cells/$c/${c}_rc.spice]} { puts stderr "run_all: no netlist build/cells/$c/${c}_rc.spice (run make views)"; exit 1 }
}
# the inputs of a pair, taken once (-check needs only the selection's)
set inputs [dict create]
proc inputs_of {corner c} {
    global inputs
    if {![dict exists $inputs [list $corner $c]]} { dict set inputs [list $corner $c] [libcontent::inputs $c $corner] }
    return [dict get $inputs [list $corner $c]]
}
set manifest [libcontent::manifest_read lib/manifest.txt]
set committed_lib [dict create]
proc committed_text {corner} {
    global committed_lib
    if {![dict exists $committed_lib $corner]} {
        dict set committed_lib $corner [expr {[file exists lib/hamsff__$corner.lib] ? [slurp lib/hamsff__$corner.lib] : ""}]
    }
    return [dict get $committed_lib $corner]
}
# The result in DIR for these inputs: its origin (simulated | committed), or "" if none.
proc result_for {dir cell in} {
    if {![file exists $dir/inputs.tcl] || ![file exists $dir/origin]} { return "" }
    if {[dict get [slurp $dir/inputs.tcl] inputs] ne [dict get $in inputs]} { return "" }
    if {![file exists $dir/$cell.fail] && !([file exists $dir/$cell.frag] && [file exists $dir/$cell.data])} { return "" }
    return [string trim [slurp $dir/origin]]
}
# The committed entry of a pair, written into DIR as a result, when lib/manifest.txt records
# the same inputs and the entry's text still has its recorded digest.  Returns 1 if it did.
proc take_committed {corner cell dir in} {
    global manifest
    set key [list $corner $cell]
    if {![dict exists $manifest $key] || [dict get $manifest $key inputs] ne [dict get $in inputs]} { return 0 }
    if {[libcontent::write_result $dir $cell [dict get $manifest $key] [committed_text $corner]] ne ""} { return 0 }
    spit $dir/inputs.tcl $in
    spit $dir/origin committed
    return 1
}

# ---- 3. what to characterise ----------------------------------------------------------------
set jl {}
set kitnet $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
if {$check} {
    set cost [dict create]
    foreach c $cells { dict set cost $c [libcontent::device_count $c] }
    set sel [libcontent::selection $cells $corners $holds $cost]
    spit build/char/selection.txt [join $sel \n]\n
    puts "run_all: the selection re-characterised in full (every cell and corner at least once): [join [lmap p $sel {join $p @}] {, }]"
    set todo $sel
    set keep simulated
} else {
    set todo {}
    foreach corner $corners { foreach c [dict get $holds $corner] { lappend todo [list $c $corner] } }
    set keep {simulated committed}
}
set ntaken 0
foreach p $todo {
    lassign $p c corner
    set dir build/char/$corner/$c
    set in [inputs_of $corner $c]
    if {[result_for $dir $c $in] in $keep} continue
    if {!$check && [take_committed $corner $c $dir $in]} { incr ntaken; continue }
    lappend jl [list $c build/cells/$c/${c}_rc.spice $corner $dir build/char/index/$corner.tcl]
}
if {$kit} {
    foreach corner $corners { foreach c {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1} {
        lappend jl [list $c $kitnet $corner build/char_kit/$corner/$c build/char/index/$corner.tcl]
    }}
}
# the time-step check (make test): one cell/corner again at a scaled step
lassign $::hamsffchar::stepcheck sc_cell sc_corner sc_scale
if {$check && $sc_cell in $cells} {
    set dir build/char/stepcheck/${sc_cell}_$sc_corner
    set in [inputs_of $sc_corner $sc_cell]
    dict set in scale $sc_scale
    if {[result_for $dir $sc_cell $in] ne "simulated"} {
        lappend jl [list $sc_cell build/cells/$sc_cell/${sc_cell}_rc.spice $sc_corner $dir build/char/index/$sc_corner.tcl $sc_scale]
    }
}
if {$ntaken} { puts "run_all: $ntaken pairs taken from the committed Liberty (lib/manifest.txt records the same inputs)" }

# ---- 4. characterise, JOBS sessions at a time, each in its own folder ------------------------
# longest first: set/reset cells before plain ones
set jl [concat [lsearch -all -inline $jl *dfbbp*] [lsearch -all -inline -not $jl *dfbbp*]]
file mkdir build/char
set f [open build/char/jobs.txt w]; foreach j $jl { puts $f [join $j " "] }; close $f
set rc 0
if {[llength $jl]} {
    puts "run_all: [llength $jl] cell/corner runs, $jobs at a time"
    foreach j $jl { file delete -force [lindex $j 3] }
    set rc [catch {exec xargs -P $jobs -L 1 tclsh char/char.tcl < build/char/jobs.txt >@ stdout 2>@ stderr} err]
    # every run that left a result: its inputs (a run that died left none and is run again)
    foreach j $jl {
        lassign $j c net corner dir ix scale
        if {![file exists $dir/$c.fail] && !([file exists $dir/$c.frag] && [file exists $dir/$c.data])} continue
        if {[string match sky130_* $c]} continue
        set in [inputs_of $corner $c]
        if {$scale ne ""} { dict set in scale $scale }
        spit $dir/inputs.tcl $in
        spit $dir/origin simulated
    }
    if {$rc} { puts stderr "run_all: characterisation failed: $err"; exit 1 }
}
# CPU per cell/corner run this time and the total (build/ only: it changes every run)
set tot 0; set n 0
set f [open build/char/cpu.txt w]
foreach j $jl {
    lassign $j c net corner dir
    if {![file exists $dir/$c.data]} continue
    set dd [slurp $dir/$c.data]
    puts $f "$corner $c [dict get $dd cpu_seconds] s CPU, [dict get $dd transients] transients"
    set tot [expr {$tot + [dict get $dd cpu_seconds]}]; incr n
}
puts $f "total $tot s CPU over $n cell/corner runs"
close $f
puts "run_all: $tot s CPU over $n cell/corner runs (build/char/cpu.txt)"
if {$check || $kit} exit

# ---- 5. build: every file and the manifest ---------------------------------------------------
# A cell may be left out of a corner where it does not work only below its stated lowest
# supply; at or above it, that is a broken cell.
set broken {}
foreach corner $corners {
    set vdd [lindex [dict get $::hamsff::liberty_corners $corner] 2]
    foreach c [dict get $holds $corner] {
        if {![file exists build/char/$corner/$c/$c.fail]} continue
        set s [stated::supply $c]
        if {$s eq "" || $s <= $vdd + 1e-9} { lappend broken "$c at $corner (stated lowest supply [expr {$s eq "" ? "unknown" : "$s V"}]): [lindex [split [string trim [slurp build/char/$corner/$c/$c.fail]] \n] 0]" }
    }
}
if {[llength $broken]} { puts stderr "run_all: cells that do not work at or above their stated lowest supply:\n  [join $broken "\n  "]"; exit 1 }
set records [dict create]
foreach corner $corners {
    exec tclsh char/write_lib.tcl $corner build/char/$corner build/lib/hamsff__$corner.lib build/char/index/$corner.tcl {*}[dict get $holds $corner]
    foreach c [dict get $holds $corner] {
        set dir build/char/$corner/$c
        set in [inputs_of $corner $c]
        if {[file exists $dir/$c.fail]} {
            dict set records [list $corner $c] [libcontent::record $corner $c $in "" {} [slurp $dir/$c.fail]]
        } else {
            dict set records [list $corner $c] [libcontent::record $corner $c $in [slurp $dir/$c.frag] [slurp $dir/$c.data]]
        }
    }
}
libcontent::manifest_write build/lib/manifest.txt $records
