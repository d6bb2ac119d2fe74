# Plain OpenROAD place and route of the hamsff block (openroad -exit -no_init flow/pnr.tcl).
# env: OUT (run dir), NETLIST, HAMSFF_LEFS, HAMSFF_LIB, SDC, SITE (hamsff site name),
#      PDN_WORKAROUND (1: drop the double rows around pdngen), STOP (route|place).
set out $::env(OUT)
set pdk $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set plat $::env(FLOW_HOME)/platforms/sky130hd
set site $::env(SITE)
set_thread_count 1
proc stamp {what} { puts "HAMSFF_STEP $what [clock milliseconds]" }
stamp start
read_lef $plat/lef/sky130_fd_sc_hd.tlef
read_lef $plat/lef/sky130_fd_sc_hd_merged.lef
foreach l $::env(HAMSFF_LEFS) { read_lef $l }
read_liberty $pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
foreach l $::env(HAMSFF_LIB) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design hamsff_block
read_sdc $::env(SDC)
source $plat/setRC.tcl

initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 5.44 -site unithd -additional_sites $site
source $plat/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# --- PDN: pdngen's followpins takes rail polarity from the double-height rows when they
# exist (../shared/notes/openroad-double-height.md).  The release's hook (docs/integration.md)
# sets them aside until pdngen returns; PDN_WORKAROUND=0 leaves it out (tests plant that).
if {$::env(PDN_WORKAROUND)} {
    source [file join [file dirname [info script]] .. dist hamsff_pdn.tcl]
}
source $plat/pdn.tcl
pdngen
set nsite 0
foreach row [[ord::get_db_block] getRows] { if {[[$row getSite] getName] eq $site} { incr nsite } }
puts "HAMSFF $site rows after pdngen: $nsite"
stamp pdn

global_placement -density 0.55 -skip_io
global_placement -density 0.55
detailed_placement
improve_placement
optimize_mirroring
check_placement -verbose
puts "HAMSFF check_placement ok"
stamp place
source [file join [file dirname [info script]] rails.tcl]
lassign [hamsff_rail_check] n bad ex
puts "HAMSFF rails_placed checked=$n bad=$bad"
foreach e $ex { puts "HAMSFF rails_bad $e" }
if {$::env(STOP) eq "place"} {
    foreach net {VDD VSS} {
        if {[catch {check_power_grid -net $net} err]} { puts "HAMSFF psm $net FAIL $err" } else { puts "HAMSFF psm $net ok" }
    }
    exit
}

set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
clock_tree_synthesis -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -sink_clustering_enable -apply_ndr none
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing -hold -hold_margin 0.05
detailed_placement
check_placement -verbose
stamp cts
filler_placement {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
global_connect
check_placement -verbose
puts "HAMSFF check_placement_final ok"

set ::env(MIN_ROUTING_LAYER) met1
set ::env(MAX_ROUTING_LAYER) met3
set ::env(MIN_CLK_ROUTING_LAYER) met2
source $plat/fastroute.tcl
global_route -congestion_iterations 50
stamp groute
detailed_route -output_drc $out/route_drc.rpt -verbose 0 -droute_end_iter 64
stamp droute
set nv [detailed_route_num_drvs]
puts "HAMSFF drt_violations $nv"

lassign [hamsff_rail_check] n bad ex
puts "HAMSFF rails_routed checked=$n bad=$bad"
foreach e $ex { puts "HAMSFF rails_bad $e" }
foreach net {VDD VSS} {
    if {[catch {check_power_grid -net $net} err]} { puts "HAMSFF psm $net FAIL $err" } else { puts "HAMSFF psm $net ok" }
}

# figures for the report
set core [[ord::get_db_block] getCoreArea]
puts "HAMSFF core_um [expr {[$core dx]/1000.0}] [expr {[$core dy]/1000.0}]"
set die [[ord::get_db_block] getDieArea]
puts "HAMSFF die_um [expr {[$die dx]/1000.0}] [expr {[$die dy]/1000.0}]"
report_design_area
array set cnt {}
foreach i [[ord::get_db_block] getInsts] { incr cnt([[$i getMaster] getName]) }
foreach m [lsort [array names cnt]] { puts "HAMSFF count $m $cnt($m)" }

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $plat/rcx_patterns.rules
write_spef $out/block.spef
write_def $out/block.def
write_db $out/block.odb
write_verilog $out/block_routed.v
write_verilog -include_pwr_gnd $out/block_pg.v
stamp done
