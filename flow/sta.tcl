# OpenSTA (sta -no_init -exit flow/sta.tcl): routed block with extracted parasitics at one corner.
# env: STA_LIBS (kit lib, hamsff lib), STA_NETLIST, STA_SPEF, STA_SDC, CLK_PERIOD
set lib_errors 0
foreach l $env(STA_LIBS) {
    if {[catch {read_liberty $l} err]} { incr lib_errors; puts "HAMSFF liberty_error $l: $err" }
}
puts "HAMSFF liberty_errors $lib_errors"
read_verilog $env(STA_NETLIST)
link_design hamsff_block
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
if {[catch {read_spef $env(STA_SPEF)} err]} { puts "HAMSFF spef_ok 0 $err" } else { puts "HAMSFF spef_ok 1" }
report_checks -path_delay max -sort_by_slack -format full_clock_expanded -digits 3
report_checks -path_delay min -sort_by_slack -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
puts "HAMSFF setup_wns [format %.4f [worst_slack -max]]"
puts "HAMSFF setup_tns [format %.4f [total_negative_slack -max]]"
puts "HAMSFF hold_wns [format %.4f [worst_slack -min]]"
puts "HAMSFF hold_tns [format %.4f [total_negative_slack -min]]"
