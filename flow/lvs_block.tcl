# netgen (netgen -batch source flow/lvs_block.tcl) : routed block layout vs routed Verilog.
# env: LVS_LAYOUT (Magic ext2spice lvs netlist), LVS_VERILOG (write_verilog -include_pwr_gnd),
#      LVS_SPICE (kit cell netlist + hamsff hand-written schematics), LVS_REPORT, LVS_SETUP
set c1 [readnet spice $env(LVS_LAYOUT)]
set c2 -1
foreach s $env(LVS_SPICE) {
    if {$c2 < 0} { set c2 [readnet spice $s] } else { readnet spice $s $c2 }
}
readnet verilog $env(LVS_VERILOG) $c2
lvs "$c1 hamsff_block" "$c2 hamsff_block" $env(LVS_SETUP) $env(LVS_REPORT)
