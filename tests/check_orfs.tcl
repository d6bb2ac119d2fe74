# The integration guide's OpenROAD-flow-scripts lines, run as written: the `make` blocks of
# docs/integration.md (with HAMSFF set to the release folder build/dist/hamsff) make up the
# config.mk of a block with every cell (flow/gen_block.tcl), and ORFS runs it through
# placement (ORFS connects the supplies of cells added in placement later; global_connect
# does it here before the check).  Checks: the run ends; every VPWR/VGND pin shape of the placed block sits on a
# met1 rail of its own net and check_power_grid passes (the pdngen hook worked); the
# inferred registers became cells of the topology the guide keeps.  Planted: the same
# config without PRE_PDN_TCL must fail the rail check.
# usage: tclsh tests/check_orfs.tcl CELL...    (repo root, after make dist; PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source cells/cells.tcl
set cells [lsort $argv]
set dist [file normalize build/dist/hamsff]
set work [file normalize build/tests/orfs]
set failed 0
proc record {name ok detail} {
    global failed
    if {!$ok} { incr failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name [string map {\n " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run {args} { set rc [catch {exec {*}$args 2>@1} o]; return [list $rc $o] }

# the guide's ORFS lines: every ```make block of docs/integration.md
set guide [slurp docs/integration.md]
set lines {}
foreach {- body} [regexp -all -inline {```make\n(.*?)```} $guide] { append lines $body }
set lines [string map [list /path/to/hamsff $dist] $lines]
set keep [lindex [regexp -inline {DONT_USE_CELLS \+= ([^#\n]*)} $lines] 1]

# ORFS's make must not inherit flags of a make that runs this check (make test)
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($v) }
proc orfs_run {name cfg_lines} {
    global work cells env
    set d $work/$name
    file delete -force $d
    file mkdir $d
    exec tclsh flow/gen_block.tcl $d/block.v {*}$cells
    spit $d/block.sdc "create_clock -name clk -period 10 \[get_ports clk\]\nset_input_delay 1 -clock clk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]\nset_output_delay 1 -clock clk \[all_outputs\]\n"
    spit $d/config.mk "export DESIGN_NAME = hamsff_block\nexport PLATFORM = sky130hd\nexport VERILOG_FILES = $d/block.v\nexport SDC_FILE = $d/block.sdc\nexport CORE_UTILIZATION = 35\nexport PLACE_DENSITY = 0.55\n$cfg_lines"
    lassign [run make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$d/config.mk WORK_HOME=$d/wk NUM_CORES=1 place > $d/orfs.log] rc out
    set res $d/wk/results/sky130hd/hamsff_block/base
    set odb $res/3_place.odb
    if {$rc || ![file exists $odb]} { return [list 0 "ORFS rc $rc, no 3_place.odb (log $d/orfs.log)" {} {}] }
    spit $d/rails.tcl "read_db $odb\nsource [file normalize flow/rails.tcl]\nglobal_connect\nlassign \[hamsff_rail_check\] n bad ex\nputs \"HAMSFF rails \$n \$bad \[lindex \$ex 0\]\"\nforeach net {VDD VSS} { if {\[catch {check_power_grid -net \$net} e\]} { puts \"HAMSFF psm \$net FAIL\" } else { puts \"HAMSFF psm \$net ok\" } }\n"
    lassign [run openroad -exit -no_init -threads 1 $d/rails.tcl] rc2 o
    spit $d/rails.log $o
    set rails [lrange [regexp -inline -line {^HAMSFF rails (\d+) (\d+)(.*)$} $o] 1 end]
    set psm [lmap {- n v} [regexp -all -inline -line {^HAMSFF psm (\S+) (\S+)$} $o] {string cat $n " " $v}]
    set syn [lindex [glob -nocomplain $res/1_synth.v $res/1_2_yosys.v] 0]
    set mapped {}
    if {$syn ne ""} {
        foreach {- m i} [regexp -all -inline {\n\s*(hamsff__\S+)\s+(\S+)\s*\(} [slurp $syn]] {
            if {![regexp {^u\d+_\d+$} $i]} { dict incr mapped $m }
        }
    }
    return [list 1 "ORFS placed the block" $rails $psm $mapped]
}

if {![file exists $dist/README.md]} { record orfs-guide-release 0 "no release folder (make dist)"; exit 1 }
lassign [orfs_run guide $lines] ran d rails psm mapped
record orfs-guide-config-runs $ran "config.mk from docs/integration.md's make lines: $d"
lassign $rails n bad ex
record orfs-guide-rails-own-net [expr {$ran && $n ne "" && $n > 0 && $bad == 0 && [join $psm " "] eq "VDD ok VSS ok"}] \
    "[expr {$n eq "" ? "no rail check" : "$bad of $n VPWR/VGND pin shapes off a rail of their net"}]; check_power_grid: $psm"
set off {}
dict for {c n} $mapped { foreach w $keep { if {[string match $w $c]} { lappend off $c } } }
record orfs-guide-registers-on-kept-topology [expr {$ran && [dict size $mapped] && ![llength $off]}] \
    "inferred registers became: [expr {[dict size $mapped] ? $mapped : "none"}]; DONT_USE_CELLS $keep; dont_use cells used: [expr {[llength $off] ? $off : "none"}]"

# planted: no PRE_PDN_TCL
set planted [regsub -line {^export PRE_PDN_TCL.*$} $lines ""]
lassign [orfs_run no_hook $planted] pran d prails ppsm -
lassign $prails pn pbad pex
record orfs-guide-planted-no-hook-caught [expr {$pran && $pn ne "" && $pbad > 0}] \
    "without PRE_PDN_TCL: [expr {$pn eq "" ? "no rail check ($d)" : "$pbad of $pn pin shapes off their rail (e.g.$pex)"}]; check_power_grid: $ppsm"
exit [expr {$failed ? 1 : 0}]
