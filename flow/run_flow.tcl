# The hamsff block flow (plain OpenROAD Tcl, KLayout, Magic, netgen, OpenSTA).
# usage: tclsh flow/run_flow.tcl [-steps a,b,..] CELL...     (from the repo root, after make views)
# Writes build/flow/: results.txt ("key value" lines read by report and tests) and logs.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
set steps {synth pnr gds drc lvs sta png}
if {[lindex $argv 0] eq "-steps"} { set steps [split [lindex $argv 1] ,]; set argv [lrange $argv 2 end] }
set cells [lsort $argv]
if {![llength $cells]} { set cells [lsort [lmap d [glob -nocomplain -type d cells/hamsff__*] {file tail $d}]] }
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
    set h [open $out/results.txt a]; puts $h "$k [string map {\n " "} $v]"; close $h
    puts "flow: $k $v"
}

# ---- libraries: committed Liberty when it exists, else a stub under build/flow ----------
# returns {lib-path voltage corner-name stub?}
proc hamsff_libs {} {
    global cells out
    set libs [lsort [glob -nocomplain lib/hamsff__*.lib]]
    set res {}
    if {[llength $libs]} {
        foreach l $libs {
            if {[regexp {hamsff__(\w+?_(\d+)v(\d+))\.lib$} $l -> corner a b]} {
                lappend res [list [file normalize $l] "$a.$b" $corner 0]
            }
        }
    }
    if {![llength $res]} {
        foreach {c v} {tt_025C_1v80 1.80 tt_025C_0v50 0.50} {
            exec tclsh flow/stub_lib.tcl $out/stub_$c.lib $v {*}$cells
            lappend res [list $out/stub_$c.lib $v $c 1]
        }
    }
    return $res
}
set libs [hamsff_libs]
set tt [lsearch -inline -index 2 $libs tt_025C_1v80]
if {$tt eq ""} { set tt [lindex $libs 0] }
set low [lindex [lsort -real -index 1 $libs] 0]

# ---- run-time copies of the cell views, named by cell ------------------------------
proc prep_cells {} {
    global cells out
    set lefs {}
    foreach c $cells {
        set t [slurp build/cells/$c/$c.lef]
        regsub -all {(MACRO|FOREIGN|END)\s+\S*/([^/\s]+)} $t {\1 \2} t
        spit $out/cells/$c.lef $t
        lappend lefs $out/cells/$c.lef
        exec klayout -b -r flow/gds_prep.py -rd src=[file normalize build/cells/$c/$c.gds] -rd dst=$out/cells/$c.gds -rd name=$c
    }
    return $lefs
}

if {"synth" in $steps} {
    file delete $out/results.txt
    result cells [join $cells ,]
    result lib_tt [lindex $tt 0]
    result lib_low [lindex $low 0]
    result lib_stub [lindex $tt 3]
    exec tclsh flow/gen_block.tcl $out/block.v {*}$cells
    set env(BLOCK_RTL) $out/block.v
    set env(HAMSFF_LIB) [lindex $tt 0]
    set env(HD_LIB) $hdlib
    set env(BLOCK_NETLIST) $out/block_syn.v
    lassign [run $out/synth.log yosys -c flow/synth.tcl] rc dt
    result synth_rc $rc
    result synth_s $dt
}
if {"pnr" in $steps} {
    set lefs [prep_cells]
    spit $out/block.sdc "create_clock -name clk -period 10 \[get_ports clk\]\nset_input_delay 1 -clock clk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]\nset_output_delay 1 -clock clk \[all_outputs\]\nset_load 0.01 \[all_outputs\]\nset_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 \[all_inputs\]\n"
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
}
if {"gds" in $steps} {
    # run-time copy of the ORFS KLayout tech with our LEFs, then ORFS's def2stream merge
    set lyt [slurp $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt]
    set lefs [list $hdref/techlef/sky130_fd_sc_hd__nom.tlef $hdref/lef/sky130_fd_sc_hd.lef [file normalize lef/hamsff_site.lef]]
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
}
