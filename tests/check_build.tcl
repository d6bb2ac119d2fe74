# The build itself: make test's build stages, every cell's gate, and the
# promises of the Makefile, each with a planted fault in a scratch copy of the repository
# (build/faults/repo: the tracked and untracked source files, no build/):
#   - a DRC error painted into a copy of a cell script stops make at the cell's gate with
#     Magic's rule message, and lef/ is not touched;
#   - a wrong device width in a copy of a schematic stops make with netgen's verdict;
#   - once a cell is built, make has nothing left to do for it, and a touched schematic
#     makes its gate run again (.spice is a prerequisite);
#   - the block flow without openroad stops at place and route and leaves no results.txt;
#   - make's tool check names a missing tool.
# usage: tclsh tests/check_build.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source cells/cells.tcl
set cells [lsort $argv]
set failed 0
proc record {name ok detail} {
    global failed
    if {!$ok} { incr failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name [string map {\n " | "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run {args} { set rc [catch {exec {*}$args 2>@1} o]; return [list $rc $o] }
proc short {t} { return [string range [string trim $t] end-400 end] }

# ---- the build stages of this make test, and every cell's gate ----------------------------
if {[file exists build/test_stages.txt]} {
    foreach l [split [string trim [slurp build/test_stages.txt]] \n] {
        lassign $l stage verdict
        set log [lsort [glob -nocomplain build/logs/*.log]]
        record "build-stage-$stage" [expr {$verdict eq "ok"}] "make $stage: $verdict[expr {$verdict eq "ok" ? "" : " (the failing step printed its log's tail above; logs in build/logs/)"}]"
    }
}
foreach c $cells {
    set f build/checks/$c.gate
    if {![file exists $f]} { record "build-gate-$c" 0 "no gate result (build/checks/$c.gate): the cell was not built"; continue }
    set g [slurp $f]
    record "build-gate-$c" [expr {[regexp -line {^drc clean} $g] && [regexp -line {^lvs match} $g]}] $g
}

# ---- a scratch copy of the sources ---------------------------------------------------------
set scratch [file normalize build/faults/repo]
file delete -force $scratch
file mkdir $scratch
exec sh -c "git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C $scratch"
set victim [lindex $cells end]
set tcl cells/$victim/$victim.tcl
set sp cells/$victim/$victim.spice
set lef lef/$victim.lef
set lef0 [slurp $scratch/$lef]
# a restored file gets a new time stamp, as an edit gives it (file copy keeps the old one)
proc restore {rel} { global scratch; spit $scratch/$rel [slurp $rel] }
# the scratch make must not inherit flags of a make that runs this check (make test)
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($v) }
proc in_scratch {args} { global scratch; return [run sh -c "cd $scratch && [join $args]"] }

# planted DRC error: a 0.10 um wide poly bar (poly.1a: 0.15) by the middle rail
spit $scratch/$tcl "[slurp $tcl]\n# planted by tests/check_build.tcl\nbox 0.30um 2.62um 0.40um 2.82um\npaint poly\n"
lassign [in_scratch make -s build/stamps/$victim.lef] rc out
set same [expr {[slurp $scratch/$lef] eq $lef0}]
record "build-fault-drc-stops-make-before-lef" [expr {$rc != 0 && [string match "*poly.1a*" $out] && [string match "*fails its gate*" $out] && $same && ![file exists $scratch/build/stamps/$victim.lef]}] \
    "make rc $rc, lef/$victim.lef [expr {$same ? "untouched" : "CHANGED"}]: [short $out]"

# planted schematic fault: the first device 0.1 um wider
restore $tcl
set s [slurp $sp]
regexp {w=([0-9.]+)} $s -> w
spit $scratch/$sp [regsub {w=[0-9.]+} $s "w=[format %.2f [expr {$w + 0.1}]]"]
lassign [in_scratch make -s build/stamps/$victim.lef] rc out
set same [expr {[slurp $scratch/$lef] eq $lef0}]
record "build-fault-schematic-stops-make-before-lef" [expr {$rc != 0 && [string match "*lvs $victim: property errors*" $out] && ![string match "*drc(full)*" $out] && $same}] \
    "make rc $rc, lef/$victim.lef [expr {$same ? "untouched" : "CHANGED"}]: [short $out]"

# restored: it builds; then nothing is left to do; a touched schematic re-runs the gate
restore $sp
lassign [in_scratch make -s build/stamps/$victim.lef] rc out
lassign [in_scratch make -q build/stamps/$victim.lef] rc2 -
lassign [in_scratch make -s -n build/stamps/$victim.lef] - dry
record "build-incremental-nothing-to-do" [expr {$rc == 0 && $rc2 == 0 && [string trim $dry] eq ""}] \
    "clean sources: make rc $rc; then make -q rc $rc2 (0: up to date), make -n: [expr {[string trim $dry] eq "" ? "nothing" : [short $dry]}]"
# the touch a second later than anything make wrote (file mtime sets whole seconds): wait
# for the clock to pass into the next second
set t [clock seconds]
while {[clock seconds] <= $t} { after 50 }
file mtime $scratch/$sp [clock seconds]
lassign [in_scratch make -q build/stamps/$victim.lef] rc3 -
lassign [in_scratch make -n build/stamps/$victim.lef] - dry
record "build-fault-touched-schematic-reruns-gate" [expr {$rc3 != 0 && [string match "*gate_cell.tcl $victim*" $dry] && ![string match "*build_cell.tcl*" $dry]}] \
    "after touching $sp: make -q rc $rc3; make -n runs the gate and not the layout build: [expr {[string match "*gate_cell.tcl*" $dry] ? "yes" : "no"}]"

# no openroad: the tool check names it, and the flow stops at place and route with no results
set bin $scratch/bin
file mkdir $bin
foreach t {magic netgen klayout ngspice iverilog vvp tclsh sta yosys git} {
    if {![catch {exec sh -c "command -v $t"} p]} { file link -symbolic $bin/$t $p }
}
set py [exec python3 -c "import sys; print(sys.executable)"]
file link -symbolic $bin/python3 $py
set path "PATH=$bin:/usr/bin:/bin"
lassign [in_scratch env $path make -s env] rc out
record "build-env-names-missing-tool" [expr {$rc != 0 && [regexp -line {tool not found on PATH: openroad$} $out] && ![regexp {not found on PATH: (magic|yosys|sta)} $out]}] \
    "make env without openroad: rc $rc: [short $out]"
lassign [in_scratch make -s build/stamps/$victim.lef] - -
lassign [in_scratch env $path tclsh flow/run_flow.tcl $victim] rc out
set res [file exists $scratch/build/flow/results.txt]
record "build-flow-failed-step-leaves-no-results" [expr {$rc != 0 && !$res && [string match "*place and route (openroad) failed*" $out]}] \
    "flow without openroad: rc $rc, build/flow/results.txt [expr {$res ? "LEFT BEHIND" : "absent"}]: [short $out]"

exit [expr {$failed ? 1 : 0}]
