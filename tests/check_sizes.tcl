# Device sizes as parameters of the layout generator: one cell drawn with other
# flavours, W and L than its own, in a scratch copy of the repository (build/faults/sizes):
#   - every device of the cell made nfet_01v8 W=0.42 L=0.25 / pfet_01v8_hvt W=0.70 L=0.25
#     (the cell's "devices" option), its schematic edited alike: the cell's gate (Magic
#     drc(full) between taps and in the array, LVS) passes, the kit KLayout deck finds
#     nothing, and the extracted netlist holds the new models and sizes;
#   - the first row-A gate made nfet_01v8_lvt beside nfet_01v8 gates (a mixed row side, so
#     LVTN is drawn as a group, not a band): both DRC engines clean;
#   - planted: the schematic left at its own sizes fails LVS; an nfet wider than its band,
#     an LVTN group too near an nfet_01v8 gate (L=0.35) and a narrower L=0.25 gate beside
#     a wider device across a shared contact (poly.4) are refused by the generator, naming
#     the cause.
# usage: tclsh tests/check_sizes.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
set cells [lsort $argv]
proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run {args} { set rc [catch {exec {*}$args 2>@1} o]; return [list $rc $o] }
proc short {t} { return [string range [string trim $t] end-300 end] }
# the first error line of a cell build's log in the scratch copy
proc build_error {cell} {
    global scratch
    set f $scratch/build/logs/cells/$cell.log
    return [expr {[file exists $f] ? [lindex [regexp -inline -line {^build_cell .*$} [slurp $f]] 0] : ""}]
}

set victim [lindex $cells 0]
set scratch [file normalize build/faults/sizes]
file delete -force $scratch
file mkdir $scratch/build/checks
exec sh -c "git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C $scratch"
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($v) }
proc in_scratch {args} { global scratch; return [run sh -c "cd $scratch && [join $args]"] }
set tcl cells/$victim/$victim.tcl
set sp cells/$victim/$victim.spice
set tcl0 [slurp $tcl]
set sp0 [slurp $sp]

# The cell script (SCRIPT, by default the victim's), drawn with DEVICES (a "devices"
# option); the first row-A gate takes the role "clk" (one of the technology's device_roles)
# where DEVICES has one; every other gate's role is dropped, so it draws as "default".
proc variant {devices {script ""}} {
    global tcl0
    if {$script eq ""} { set script $tcl0 }
    return "rename hamsff::cell hamsff::cell_as_drawn
proc hamsff::cell {name pins rowA rowB {options {}}} {
    set k 0
    set rowA \[lmap c \$rowA {expr {\[lindex \$c 0\] eq \"g\" && \[incr k\] == 1 && [dict exists $devices clk] ? \[concat \[lrange \$c 0 2\] clk\] : \[lrange \$c 0 2\]}}\]
    set rowB \[lmap c \$rowB {lrange \$c 0 2}\]
    dict set options devices [list $devices]
    hamsff::cell_as_drawn \$name \$pins \$rowA \$rowB \$options
}
$script"
}
# The schematic with every nfet and pfet replaced by the given model, W and L.
proc schematic {n p} {
    global sp0
    set out {}
    foreach line [split $sp0 \n] {
        if {[regexp {^(X\S+ \S+ \S+ \S+ \S+) sky130_fd_pr__([np])fet\S* w=\S+ l=\S+(.*)$} $line -> head side rest]} {
            lassign [set $side] model w l
            set line "$head sky130_fd_pr__$model w=$w l=$l$rest"
        }
        lappend out $line
    }
    return [join $out \n]
}
proc klayout_clean {tb} {
    global scratch
    lassign [run bash scripts/klayout_drc.sh $scratch/build/testbeds/$tb.gds $tb $scratch/build/checks/$tb.lyrdb] rc out
    return [list [expr {$rc == 0 && [lindex $out 0] == 0}] "klayout $tb: [short $out]"]
}

set n {nfet_01v8 0.42 0.25}
set p {pfet_01v8_hvt 0.70 0.25}
set uniform [list default [list n $n p $p]]

# ---- every device resized, schematic alike: gate, KLayout, extracted sizes ---------------
spit $scratch/$tcl [variant $uniform]
spit $scratch/$sp [schematic $n $p]
lassign [in_scratch make -s build/stamps/$victim.ok] rc out
set gate [expr {[file exists $scratch/build/checks/$victim.gate] ? [slurp $scratch/build/checks/$victim.gate] : ""}]
record "sizes-uniform-gate" [expr {$rc == 0 && [regexp -line {^drc clean} $gate] && [regexp -line {^lvs match} $gate]}] \
    "nfet_01v8 0.42/0.25, pfet_01v8_hvt 0.70/0.25: make rc $rc; [string map {\n "; "} [string trim $gate]] [short $out]"
set ok 1; set d {}
foreach tb [list ${victim}_taps ${victim}_array] {
    lassign [klayout_clean $tb] k m
    set ok [expr {$ok && $k}]; lappend d $m
}
record "sizes-uniform-klayout" $ok [join $d "; "]
set ext $scratch/build/cells/$victim/${victim}_lvs.spice
set x [expr {[file exists $ext] ? [slurp $ext] : ""}]
set nn [regexp -all -line {sky130_fd_pr__nfet_01v8 .*w=0.42 l=0.25$} $x]
set np [regexp -all -line {sky130_fd_pr__pfet_01v8_hvt .*w=0.7 l=0.25$} $x]
set all [regexp -all -line {^X} $x]
record "sizes-uniform-extracted" [expr {$all > 0 && $nn + $np == $all && $nn > 0 && $np > 0}] \
    "$nn nfet_01v8 w=0.42 l=0.25, $np pfet_01v8_hvt w=0.7 l=0.25 of $all devices extracted"

# planted: the schematic at its own sizes
spit $scratch/$sp $sp0
lassign [in_scratch make -s build/stamps/$victim.ok] rc out
record "sizes-fault-schematic-sizes-caught-by-lvs" [expr {$rc != 0 && [string match "*lvs $victim: *" $out] && ![string match "*drc(full)*" $out]}] \
    "make rc $rc: [short $out]"

# ---- a mixed row side: LVTN drawn as a group, both DRC engines clean ---------------------
# (the p side plain pfet_01v8: an hvtp band over it would stand within lvtn.9's 0.38 um of
# the lvtn group, which the generator refuses)
set mixed [list default [list n {nfet_01v8 0.52 0.15} p {pfet_01v8 0.84 0.15}] clk [list n {nfet_01v8_lvt 0.52 0.15}]]
spit $scratch/$tcl [variant $mixed]
lassign [in_scratch make -s build/stamps/$victim.cell] rc out
set mag $scratch/build/cells/$victim/$victim.mag
set hints [expr {[file exists $mag] ? [lindex [regexp -inline -line {MASKHINTS_LVTN .*$} [slurp $mag]] 0] : ""}]
set M [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set ok [expr {$rc == 0 && [llength $hints] == 5}]
set d [list "make rc $rc, $hints"]
if {$rc == 0} {
    in_scratch {*}$M scripts/testbeds.tcl $victim
    foreach tb [list ${victim}_taps ${victim}_array] {
        set rep $scratch/build/checks/$tb.drc.txt
        file delete $rep
        in_scratch {*}$M scripts/drc_magic.tcl build/testbeds $tb $rep
        set t [expr {[file exists $rep] ? [slurp $rep] : ""}]
        set ok [expr {$ok && [regexp {total 0\M} $t]}]
        lappend d "magic $tb: [lindex [regexp -inline {total \d+} $t] 0]"
        lassign [klayout_clean $tb] k m
        set ok [expr {$ok && $k}]; lappend d $m
    }
}
record "sizes-mixed-lvtn-group-drc" $ok [join $d "; "]

# ---- planted: sizes the generator must refuse ----------------------------------------------
spit $scratch/$tcl [variant [list default [list n {nfet_01v8_lvt 0.60 0.15}]]]
lassign [in_scratch make -s build/stamps/$victim.cell] rc out
set e [build_error $victim]
record "sizes-fault-wide-nfet-refused" [expr {$rc != 0 && [string match "*W=0.60 outside*" $e]}] "make rc $rc: $e"
spit $scratch/$tcl [variant [list default [list n {nfet_01v8 0.52 0.35}] clk [list n {nfet_01v8_lvt 0.52 0.35}]]]
lassign [in_scratch make -s build/stamps/$victim.cell] rc out
set e [build_error $victim]
record "sizes-fault-lvtn-near-gate-refused" [expr {$rc != 0 && [string match "*LVTN * reaches the nfet_01v8 gate*" $e]}] "make rc $rc: $e"
spit $scratch/$tcl [variant [list default [list n {nfet_01v8_lvt 0.52 0.25}] clk [list n {nfet_01v8_lvt 0.42 0.25}]]]
lassign [in_scratch make -s build/stamps/$victim.cell] rc out
set e [build_error $victim]
record "sizes-fault-w-step-refused" [expr {$rc != 0 && [string match "*W=0.42 L=0.25 beside a wider device*poly.4*" $e]}] "make rc $rc: $e"

# ---- Liberty by content: one device 5 nm wider in layout and schematic, Liberty not rerun ----
# The first row-A gate (CLK in hamsff__dfxtp_tg_1) drawn with its nfet 5 nm wider (variant,
# above), the first nfet the schematic gates with CLK edited alike: the cell passes its gate
# (LVS sees a consistent cell), and every committed Liberty entry of the cell must be stale
# by name, its netlist named as what changed (the freshness verdict of
# tests/check_lib_content.tcl, char/content.tcl).
source tech/hamsff_tech.tcl
source scripts/stated_supply.tcl
source char/content.tcl
set wcell [expr {"hamsff__dfxtp_tg_1" in $cells ? "hamsff__dfxtp_tg_1" : $victim}]
set wsp [slurp cells/$wcell/$wcell.spice]
lassign [dict get $::hamsff::device_default n] wflav ww wl
set wider [format %.3f [expr {$ww + 0.005}]]
spit $scratch/cells/$wcell/$wcell.tcl [variant [list default $::hamsff::device_default clk [list n [list $wflav $wider $wl]]] [slurp cells/$wcell/$wcell.tcl]]
set n [regsub -line "^(X\\S+ \\S+ CLK \\S+ \\S+ sky130_fd_pr__nfet\\S* w=)$ww " $wsp "\\1$wider " wsp2]
spit $scratch/cells/$wcell/$wcell.spice $wsp2
lassign [in_scratch make -s build/stamps/$wcell.ok] rc out
set gate [expr {[file exists $scratch/build/checks/$wcell.gate] ? [slurp $scratch/build/checks/$wcell.gate] : ""}]
set gok [expr {$n == 1 && $rc == 0 && [regexp -line {^lvs match} $gate]}]
set net $scratch/build/cells/$wcell/${wcell}_rc.spice
set nw [expr {[file exists $net] ? [regexp -all "w=$wider\\M" [slurp $net]] : 0}]
set stale {}; set fresh {}
if {$gok && [file exists $net]} {
    set m [libcontent::manifest_read lib/manifest.txt]
    dict for {corner cs} [libcontent::holds $cells] {
        if {$wcell ni $cs} continue
        set v [lindex [libcontent::fresh_verdicts $m [dict create [list $corner $wcell] [libcontent::inputs $wcell $corner [dict create netlist $net]]]] 0]
        if {![lindex $v 1] && [string match "*stale entry (netlist changed*" [lindex $v 2]]} { lappend stale $corner } else { lappend fresh [lindex $v 0] }
    }
}
record "liberty-content-fault-device-5nm-wider-caught" [expr {$gok && $nw > 0 && [llength $stale] && ![llength $fresh]}] \
    "$wcell, first CLK nfet W $ww -> $wider in layout and schematic ([expr {$n == 1 ? "schematic edited" : "schematic NOT edited"}]; make rc $rc, [expr {[regexp -line {^lvs match} $gate] ? "LVS match" : "LVS [short $gate]"}]; $nw device(s) of W $wider extracted): entries stale at [llength $stale] corners[expr {[llength $fresh] ? ", NOT stale: $fresh" : ""}]"
