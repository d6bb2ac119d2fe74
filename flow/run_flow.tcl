# The hamsff block flow (plain OpenROAD Tcl, KLayout, Magic, netgen, OpenSTA).
# usage: tclsh flow/run_flow.tcl [-steps a,b,..] CELL...     (from the repo root, after make views)
# Writes build/flow/: results.txt ("key value" lines read by report and tests) and logs.
# results.txt appears only when every step's tool ran (a check that finds errors still
# counts as run); a step whose tool failed exits 1 naming the step and its log, and leaves
# no results.txt, so the next make runs the flow again.  Tool output goes to the logs;
# the screen gets one line per step.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
# one run at a time in build/flow (make test and tests/check_block.tcl may both start one):
# the run holds the kernel lock of flow/flow_lock.tcl, released when it ends however it ends
source flow/flow_lock.tcl
flowlock::hold build/flow/.lock $top/flow/run_flow.tcl flow
source tech/hamsff_tech.tcl
source cells/cells.tcl
# The worked example of docs/integration.md: the block's inferred registers go onto one
# topology, the others' cells are dont_use for dfflibmap (HAMSFF_MAP_TOPOLOGY overrides).
set map_topology [expr {[info exists env(HAMSFF_MAP_TOPOLOGY)] ? $env(HAMSFF_MAP_TOPOLOGY) : "nand"}]
set steps {synth pnr gds drc lvs sta png}
if {[lindex $argv 0] eq "-steps"} { set steps [split [lindex $argv 1] ,]; set argv [lrange $argv 2 end] }
set cells [lsort $argv]
if {![llength $cells]} { set cells [lsort [lmap d [glob -nocomplain -type d cells/hamsff__*] {file tail $d}]] }
# only cells whose views are built (make views) take part; the rest are reported
set missing [lmap c $cells {expr {[file exists build/cells/$c/$c.gds] && [file exists lef/$c.lef] ? [continue] : $c}}]
set cells [lmap c $cells {expr {$c in $missing ? [continue] : $c}}]
set out [file normalize build/flow]
file mkdir $out $out/cells
set pdk $env(PDK_ROOT)/sky130A
set hdref $pdk/libs.ref/sky130_fd_sc_hd
set hdlib $hdref/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set magic [list magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc]
set env(OMP_NUM_THREADS) 1

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run {log args} {
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args >& $log} err opts]
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    return [list $rc $dt]
}
# results: key value, appended; later keys of the same name win
proc result {k v} {
    global out
    set h [open $out/results.partial a]; puts $h "$k [string map {\n " "} $v]"; close $h
}
# one line per step on the screen, a marker file for make's progress line
set step_no 0
proc step {name} {
    global out steps step_no
    if {$step_no} { close [open $out/step_[lindex $steps [expr {$step_no - 1}]].done w] }
    incr step_no
    puts "flow: step $step_no/[llength $steps]: $name"; flush stdout
}
# a tool that did not run stops the flow: no results.txt, the step and its log named
proc need {ok what log} {
    if {$ok} return
    global out
    set tail ""
    if {[file exists $log]} { set h [open $log]; set tail [join [lrange [split [string trimright [read $h]] \n] end-9 end] "\n    "]; close $h }
    puts stderr "flow: $what failed (log $log):\n    $tail"
    exit 1
}

# ---- libraries: committed Liberty when it exists, else a stub under build/flow ----------
# returns {lib-path voltage corner-name stub?}
# Per corner {files voltage corner stubbed}: the committed lib/ files; cells that a committed
# corner lacks come from a stub written under build/flow (stubbed = 1). With no committed
# Liberty at all, stub corners tt_025C_1v80 and tt_025C_0v50.
proc hamsff_libs {} {
    global cells out
    set tracked [split [string trim [exec git ls-files lib]] \n]
    set res {}
    foreach l [lsort [glob -nocomplain lib/hamsff__*.lib]] {
        if {$l ni $tracked} continue
        if {![regexp {hamsff__(\w+?_(\d+)v(\d+))\.lib$} $l -> corner a b]} continue
        set t [slurp $l]
        set miss [lmap c $cells {expr {[regexp "cell\\s*\\(\\s*\"?$c\"?\\s*\\)" $t] ? [continue] : $c}}]
        set files [list [file normalize $l]]
        if {[llength $miss]} {
            exec tclsh flow/stub_lib.tcl $out/stub_$corner.lib $a.$b {*}$miss
            lappend files $out/stub_$corner.lib
        }
        lappend res [list $files "$a.$b" $corner [expr {[llength $miss] > 0}] $miss]
    }
    if {![llength $res]} {
        foreach {c v} {tt_025C_1v80 1.80 tt_025C_0v50 0.50} {
            exec tclsh flow/stub_lib.tcl $out/stub_$c.lib $v {*}$cells
            lappend res [list [list $out/stub_$c.lib] $v $c 1 $cells]
        }
    }
    return $res
}
# a partial run leaves the results incomplete (tests reuse only complete runs)
set full [expr {$steps eq {synth pnr gds drc lvs sta png}}]
foreach f [glob -nocomplain $out/step_*.done] { file delete $f }
if {"synth" in $steps} {
    file delete $out/results.txt $out/results.partial
} elseif {[file exists $out/results.txt]} {
    # a partial run continues the last complete one, without its completion mark
    spit $out/results.partial [join [lsearch -all -inline -not -glob [split [slurp $out/results.txt] \n] {flow_complete *}] \n]\n
    file delete $out/results.txt
}
set t_start [clock milliseconds]
set libs [hamsff_libs]
set tt [lsearch -inline -index 2 $libs tt_025C_1v80]
if {$tt eq ""} { set tt [lindex $libs 0] }
set vmin [lindex [lsort -real -index 1 $libs] 0 1]
set lows [lmap l $libs {expr {[lindex $l 1] == $vmin ? $l : [continue]}}]

# ---- run-time copies of the cell views, named by cell ------------------------------
proc prep_cells {} {
    global cells out
    set lefs {}
    foreach c $cells {
        set t [slurp lef/$c.lef]
        regsub -all {(MACRO|FOREIGN|END)\s+\S*/([^/\s]+)} $t {\1 \2} t
        spit $out/cells/$c.lef $t
        lappend lefs $out/cells/$c.lef
        exec klayout -b -r flow/gds_prep.py -rd src=[file normalize build/cells/$c/$c.gds] -rd dst=$out/cells/$c.gds -rd name=$c
    }
    return $lefs
}

# figures from an OpenROAD log (prefix for planted runs)
proc pnr_results {log pre} {
    set t [slurp $log]
    result ${pre}check_placement [expr {[regexp {HAMSFF check_placement_final ok} $t] ? "clean" : "failed"}]
    if {[regexp {HAMSFF drt_violations (\d+)} $t -> n]} { result ${pre}drt_violations $n } else { result ${pre}drt_violations none }
    foreach st {placed routed} {
        if {[regexp "HAMSFF rails_$st checked=(\\d+) bad=(\\d+)" $t -> c b]} { result ${pre}rails_${st} "$c $b" }
    }
    set ex [regexp -all -inline {HAMSFF rails_bad [^\n]*} $t]
    if {[llength $ex]} { result ${pre}rails_example [string range [lindex $ex 0] 17 end] }
    foreach net {VDD VSS} {
        set v [regexp -all -inline "HAMSFF psm $net (\\S+)" $t]
        result ${pre}psm_$net [expr {[llength $v] ? [lindex $v end] : "none"}]
    }
    if {[regexp {HAMSFF core_um (\S+) (\S+)} $t -> w h]} { result ${pre}core_um "$w $h" }
    if {[regexp {HAMSFF die_um (\S+) (\S+)} $t -> w h]} { result ${pre}die_um "$w $h" }
    if {[regexp {Design area ([\d.]+) um\^2 ([\d.]+)% utilization} $t -> a u]} { result ${pre}design_area_um2 $a; result ${pre}utilization_pct $u }
    if {[regexp {HAMSFF wirelength_um (\S+)} $t -> w]} { result ${pre}wirelength_um $w }
    set counts {}
    foreach {- m n} [regexp -all -inline {HAMSFF count (\S+) (\d+)} $t] { lappend counts $m $n }
    if {[llength $counts]} { result ${pre}counts $counts }
    set steps {}
    foreach {- s ms} [regexp -all -inline {HAMSFF_STEP (\S+) (\d+)} $t] { lappend steps $s $ms }
    set prev ""
    set st {}
    foreach {s ms} $steps { if {$prev ne ""} { lappend st $s [expr {($ms-$prev)/1000.0}] }; set prev $ms }
    if {[llength $st]} { result ${pre}pnr_stage_s $st }
}

if {"synth" in $steps} {
    step "synthesis (Yosys)"
    result cells [join $cells ,]
    result cells_unbuilt [expr {[llength $missing] ? [join $missing ,] : "none"}]
    result lib_tt [lindex $tt 0]
    result lib_corners [lmap l $libs {lindex $l 2}]
    result lib_low_corners [lmap l $lows {lindex $l 2}]
    result lib_stub [lindex $tt 3]
    result lib_stub_cells [expr {[llength [lindex $tt 4]] ? [join [lindex $tt 4] ,] : "none"}]
    exec tclsh flow/gen_block.tcl $out/block.v {*}$cells
    set env(BLOCK_RTL) $out/block.v
    set env(HAMSFF_LIB) [lindex $tt 0]
    set env(HD_LIB) $hdlib
    set env(BLOCK_NETLIST) $out/block_syn.v
    # (a run with none of that topology's cells maps onto the first cell's topology)
    if {$map_topology ni [lmap c $cells {hamsff::cell_get $c topology}]} { set map_topology [hamsff::cell_get [lindex $cells 0] topology] }
    set env(HAMSFF_DONT_USE) [lmap c $cells {expr {[hamsff::cell_get $c topology] eq $map_topology ? [continue] : $c}}]
    result map_topology $map_topology
    result map_dont_use [expr {[llength $env(HAMSFF_DONT_USE)] ? [join $env(HAMSFF_DONT_USE) ,] : "none"}]
    lassign [run $out/synth.log yosys -c flow/synth.tcl] rc dt
    result synth_rc $rc
    need [expr {$rc == 0}] "synthesis (yosys)" $out/synth.log
    # flops that came in by dfflibmap (not instantiated by name in the RTL), and kit flops (none wanted)
    set nl [expr {[file exists $out/block_syn.v] ? [slurp $out/block_syn.v] : ""}]
    set mapped 0; set kitff 0; set mapped_cells {}
    foreach {- m i} [regexp -all -inline {\n\s*(\S+)\s+(\S+)\s*\(} $nl] {
        if {[string match hamsff__* $m] && ![regexp {^u\d+_\d+$} $i]} { incr mapped; dict incr mapped_cells $m }
        if {[regexp {^sky130_fd_sc_hd__(df|edf|sdf|dl)} $m]} { incr kitff }
    }
    result synth_dfflibmap_hamsff $mapped
    result synth_kit_flops $kitff
    result synth_dfflibmap_cells [expr {[dict size $mapped_cells] ? $mapped_cells : "none"}]
    result synth_s $dt
}
if {"pnr" in $steps} {
    step "place and route (OpenROAD)"
    foreach f {block.def block.odb block.spef block_routed.v block_pg.v block.gds} { file delete $out/$f }
    set lefs [prep_cells]
    spit $out/block.sdc "create_clock -name clk -period \[expr {\[info exists ::env(CLK_PERIOD)\] ? \$::env(CLK_PERIOD) : 10}\] \[get_ports clk\]\nset_input_delay 1 -clock clk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]\nset_output_delay 1 -clock clk \[all_outputs\]\nset_load 0.01 \[all_outputs\]\nset_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 \[all_inputs\]\n"
    set env(OUT) $out
    set env(NETLIST) $out/block_syn.v
    set env(HAMSFF_LEFS) [concat [file normalize lef/hamsff_site.lef] $lefs]
    set env(HAMSFF_LIB) [lindex $tt 0]
    set env(SDC) $out/block.sdc
    set env(SITE) $hamsff::site_name
    set env(PDN_WORKAROUND) 1
    set env(STOP) route
    lassign [run $out/pnr.log openroad -exit -no_init -threads 1 flow/pnr.tcl] rc dt
    result pnr_rc $rc
    result pnr_s $dt
    need [expr {$rc == 0 && [file exists $out/block.def]}] "place and route (openroad)" $out/pnr.log
    pnr_results $out/pnr.log ""
}
if {"gds" in $steps} {
    step "merged GDS (KLayout def2stream)"
    # run-time copy of the ORFS KLayout tech with our LEFs, then ORFS's def2stream merge
    set lyt [slurp $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt]
    set lefs [list $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef [file normalize lef/hamsff_site.lef]]
    foreach c $cells { lappend lefs $out/cells/$c.lef }
    regsub {<lef-files>.*</lef-files>} $lyt [join [lmap l $lefs {string cat "<lef-files>$l</lef-files>"}] ""] lyt
    spit $out/block.lyt $lyt
    set gdss [list $hdref/gds/sky130_fd_sc_hd.gds]
    foreach c $cells { lappend gdss $out/cells/$c.gds }
    lassign [run $out/merge.log klayout -zz -rd design_name=hamsff_block -rd in_def=$out/block.def \
        -rd in_files=[join $gdss " "] -rd seal_file= -rd out_file=$out/block.gds -rd tech_file=$out/block.lyt \
        -rd layer_map= -r $env(FLOW_HOME)/util/def2stream.py] rc dt
    set ml [slurp $out/merge.log]
    set ok [expr {$rc == 0 && [string match "*All LEF cells have matching GDS*" $ml] && [string match "*No orphan cells*" $ml]}]
    result merge_ok $ok
    result merge_s $dt
    need [expr {$rc == 0 && [file exists $out/block.gds]}] "GDS merge (klayout)" $out/merge.log
}
if {"drc" in $steps && ![file exists $out/block.gds]} {
    foreach k {klayout_drc_count magic_drc_count} { result $k -1 }
    set steps [lsearch -all -inline -not -exact $steps lvs]
    result lvs_ok 0
} elseif {"drc" in $steps} {
    step "DRC (kit KLayout deck, Magic)"
    set env(KLAYOUT_THREADS) 2
    set t0 [clock milliseconds]
    set rc [catch {exec bash scripts/klayout_drc.sh $out/block.gds hamsff_block $out/block_klayout.lyrdb 2>@1} o]
    result klayout_drc_s [expr {([clock milliseconds]-$t0)/1000.0}]
    need [expr {$rc == 0}] "KLayout DRC ($o)" $out/block_klayout.log
    if {$rc} { result klayout_drc_count -1 } else {
        result klayout_drc_count [lindex $o 0]
        set cats {}
        foreach {- c} [regexp -all -inline {<category>'?([^<']+)'?</category>} [slurp $out/block_klayout.lyrdb]] { dict incr cats $c }
        result klayout_drc_rules [expr {[dict size $cats] ? $cats : "none"}]
        # attribution: items within 0.5 um of a hamsff instance (boxes from the DEF)
        set hb {}
        set def [slurp $out/block.def]
        foreach c $cells {
            regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} [slurp $out/cells/$c.lef] -> w h
            foreach {- x y} [regexp -all -inline "\\s$c \\+ \[^;\]*PLACED \\( (-?\\d+) (-?\\d+) \\)" $def] {
                lappend hb [list [expr {$x/1000.0-0.5}] [expr {$y/1000.0-0.5}] [expr {$x/1000.0+$w+0.5}] [expr {$y/1000.0+$h+0.5}]]
            }
        }
        set near 0; set all 0
        foreach {- cell v} [regexp -all -inline {<cell>([^<]*)</cell>\s*<visited>[^<]*</visited>\s*<multiplicity>[^<]*</multiplicity>(?:\s*<[a-z]+/>)*\s*<values>\s*<value>([^<]*)</value>} [slurp $out/block_klayout.lyrdb]] {
            incr all
            if {[string match hamsff__* $cell]} { incr near; continue }
            if {![regexp {\((-?[\d.]+),(-?[\d.]+)} $v -> px py]} continue
            foreach b $hb {
                lassign $b x0 y0 x1 y1
                if {$px >= $x0 && $px <= $x1 && $py >= $y0 && $py <= $y1} { incr near; break }
            }
        }
        result klayout_drc_at_hamsff "$near $all"
    }
    file delete -force $out/mag; file mkdir $out/mag
    lassign [run $out/magic_block.log {*}$magic flow/magic_block.tcl $out/mag $out/block.gds hamsff_block] rc dt
    result magic_extract_rc $rc
    result magic_extract_s $dt
    need [expr {$rc == 0}] "Magic GDS read and extraction" $out/magic_block.log
    file delete $out/block_magic_drc.txt
    lassign [run $out/magic_drc.log {*}$magic scripts/drc_magic.tcl $out/mag hamsff_block $out/block_magic_drc.txt] rc dt
    result magic_drc_s $dt
    if {[file exists $out/block_magic_drc.txt] && [regexp {total (\d+)} [slurp $out/block_magic_drc.txt] -> n]} {
        result magic_drc_count $n
        set rules {}
        foreach l [split [slurp $out/block_magic_drc.txt] \n] {
            if {[regexp {^(\d+)\t(.*)$} $l -> k m]} { regexp {\(([^)]+)\)\s*$} $m -> m; lappend rules [string map {" " _} $m] $k }
        }
        result magic_drc_rules [expr {[llength $rules] ? $rules : "none"}]
    } else { result magic_drc_count -1 }
    need [file exists $out/block_magic_drc.txt] "Magic DRC" $out/magic_drc.log
}
if {"lvs" in $steps} {
    step "LVS (netgen)"
    set env(LVS_LAYOUT) $out/mag/hamsff_block.lvs.spice
    set env(LVS_VERILOG) $out/block_pg.v
    set env(LVS_SPICE) [concat $hdref/spice/sky130_fd_sc_hd.spice [lmap c $cells {file normalize cells/$c/$c.spice}]]
    set env(LVS_REPORT) $out/block_lvs.rpt
    set env(LVS_SETUP) $pdk/libs.tech/netgen/sky130A_setup.tcl
    file delete $out/block_lvs.rpt
    lassign [run $out/lvs.log netgen -batch source flow/lvs_block.tcl] rc dt
    result lvs_s $dt
    need [file exists $out/block_lvs.rpt] "LVS (netgen)" $out/lvs.log
    set r [slurp $out/block_lvs.rpt]
    # "match uniquely with property errors" is not a match
    set ok [expr {[regexp {Final result: Circuits match uniquely\.} $r] && ![regexp -nocase {property error} $r]
                  && ![regexp {failed pin matching} $r] && ![regexp {Netlists do not match} $r]}]
    result lvs_property_errors [regexp -nocase {property error} $r]
    result lvs_ok $ok
    set ncells 0
    foreach c $cells { if {[regexp "Device classes $c and $c are equivalent" $r]} { incr ncells } }
    result lvs_hamsff_cells_matched $ncells
}
if {"sta" in $steps} {
    step "static timing (OpenSTA) at the setup and hold corners of hamsff::sta_corners"
    # every hamsff Liberty corner; the kit cells use the kit library of the same name, or else the
    # kit's lowest-voltage library (the kit ships no hd Liberty below 1.28 V).
    set hdl {}
    foreach f [glob $hdref/lib/sky130_fd_sc_hd__*.lib] {
        if {[regexp {__(\w+?_(\d)v(\d+))\.lib$} $f -> n a b] && ![string match *ccsnoise* $f]} { lappend hdl [list $f $a.$b $n] }
    }
    set hdlow [lindex [lsort -real -index 1 $hdl] 0]
    set stac [hamsff::sta_corner_set]
    foreach hl $libs {
        lassign $hl lib v corner
        if {![dict exists $stac $corner]} continue
        set hd [lsearch -inline -index 2 $hdl $corner]
        if {$hd eq ""} { set hd $hdlow }
        set period [dict get $hamsff::check_period [expr {$v < 1.0 ? 0.5 : 1.8}]]
        set env(STA_LIBS) [concat [list [lindex $hd 0]] $lib]
        set env(CLK_PERIOD) $period
        set env(STA_NETLIST) $out/block_routed.v
        set env(STA_SPEF) $out/block.spef
        set env(STA_SDC) $out/block.sdc
        lassign [run $out/sta_$corner.log sta -no_init -no_splash -exit flow/sta.tcl] rc dt
        result sta_${corner}_rc $rc
        need [expr {$rc == 0}] "STA at $corner (sta)" $out/sta_$corner.log
        result sta_${corner}_setup "kit [lindex $hd 2] period ${period}ns"
        set t [slurp $out/sta_$corner.log]
        foreach k {setup_wns setup_tns hold_wns hold_tns liberty_errors spef_ok} {
            if {[regexp "HAMSFF $k (\\S+)" $t -> val]} { result sta_${corner}_$k $val } else { result sta_${corner}_$k none }
        }
        # the worst hold path: its end point and the library's hold/removal figure
        set i [string first "Path Type: min" $t]
        if {$i >= 0} {
            set p [string range $t $i [string first "slack" $t $i]]
            set ep ""; set lh ""
            regexp {\s(\S+)/(\S+) \(([^)]+)\)\s+\S+\s+data arrival time} $p -> ei ep2 ecell
            if {[info exists ecell]} { set ep "$ei/$ep2 ($ecell)"; unset ecell }
            regexp {([-\d.]+)\s+[-\d.]+\s+library (hold|removal) time} $p -> lh kind
            if {$ep ne ""} { result sta_${corner}_hold_path "end point $ep, library $kind $lh ns" }
        }
    }
}
if {"png" in $steps} {
    step "placement picture"
    set kinds [lmap c $cells {string cat $c = [hamsff::cell_get $c topology] / [hamsff::cell_get $c footprint]}]
    lassign [run $out/png.log python3 flow/png.py $out/block.def $out/block.png $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef \
        {*}[lmap c $cells {string cat $out/cells/$c.lef}] -- {*}$kinds] rc dt
    result png_rc $rc
    need [expr {$rc == 0}] "placement picture (python3 flow/png.py)" $out/png.log
}
close [open $out/step_[lindex $steps end].done w]
if {$full} {
    result flow_s [expr {([clock milliseconds]-$t_start)/1000.0}]
    result flow_complete 1
}
file rename -force $out/results.partial $out/results.txt
