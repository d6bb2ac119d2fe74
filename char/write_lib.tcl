# Assemble one Liberty file from the characteriser's cell groups.
# usage: tclsh char/write_lib.tcl CORNER FRAGDIR OUTFILE CELL...
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top char corners.tcl]
set cells [lassign $argv corner fragdir out]
lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
set cs [dict get $::hamsffchar::corner_settings $corner]
set ns [llength [dict get $cs slews]]; set nl [llength [dict get $cs loads]]
proc idx {n} { set l {}; for {set i 1} {$i <= $n} {incr i} { lappend l $i }; return "\"[join $l {, }]\"" }
set lib "hamsff__$corner"
set h {}
proc H {args} { foreach a $args { append ::h $a \n } }
H "/* $lib: hamsff flip-flops at $corner (models $section, $tempc C, VDD $vdd V)." \
  " * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists" \
  " * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a" \
  " * [expr {round($::hamsffchar::pushout * 100)}] % CLK->Q push-out criterion (removal: Q must not move)." \
  " * Each search bisects [set ::hamsffchar::bisect_steps] times over -(d+W)..2(d+W), d the CLK->Q delay at that clock slew and W\n * the two input ramps (0-100 %): resolution 3(d+W)/2^[set ::hamsffchar::bisect_steps].\n * Thresholds: delay 50 %, transition 20-80 %.  Do not edit: regenerate with make. */"
H "library (\"$lib\") \{"
H "    technology (cmos);" "    delay_model : table_lookup;" \
  "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    current_unit : \"1mA\";" \
  "    leakage_power_unit : \"1nW\";" "    pulling_resistance_unit : \"1kohm\";" \
  "    capacitive_load_unit (1, pf);"
H "    input_threshold_pct_rise : 50;" "    input_threshold_pct_fall : 50;" \
  "    output_threshold_pct_rise : 50;" "    output_threshold_pct_fall : 50;" \
  "    slew_lower_threshold_pct_rise : 20;" "    slew_lower_threshold_pct_fall : 20;" \
  "    slew_upper_threshold_pct_rise : 80;" "    slew_upper_threshold_pct_fall : 80;" \
  "    slew_derate_from_library : 1;"
H "    nom_process : 1;" "    nom_temperature : $tempc;" "    nom_voltage : $vdd;"
H "    operating_conditions (\"$corner\") \{" "        process : 1;" "        temperature : $tempc;" \
  "        voltage : $vdd;" "        tree_type : balanced_tree;" "    \}"
H "    default_operating_conditions : \"$corner\";"
H "    default_max_transition : [dict get $cs maxtran];" "    default_fanout_load : 1;" \
  "    default_cell_leakage_power : 0;" "    default_inout_pin_cap : 0;" \
  "    default_input_pin_cap : 0;" "    default_output_pin_cap : 0;" "    default_leakage_power_density : 0;"
H "    voltage_map (\"VPWR\", $vdd);" "    voltage_map (\"VPB\", $vdd);" \
  "    voltage_map (\"VGND\", 0);" "    voltage_map (\"VNB\", 0);"
H "    lu_table_template (\"hamsff_del_2\") \{" "        variable_1 : input_net_transition;" \
  "        variable_2 : total_output_net_capacitance;" "        index_1 ([idx $ns]);" "        index_2 ([idx $nl]);" "    \}"
H "    lu_table_template (\"hamsff_cons_1\") \{" "        variable_1 : related_pin_transition;" \
  "        index_1 ([idx [llength $::hamsffchar::constraint_points]]);" "    \}"
H "    power_lut_template (\"hamsff_pwr_2\") \{" "        variable_1 : input_transition_time;" \
  "        variable_2 : total_output_net_capacitance;" "        index_1 ([idx $ns]);" "        index_2 ([idx $nl]);" "    \}"
H "    power_lut_template (\"hamsff_pwr_1\") \{" "        variable_1 : input_transition_time;" \
  "        index_1 ([idx $ns]);" "    \}"
foreach c $cells {
    set f [open [file join $fragdir $c.frag]]; append h [read $f]; close $f
}
H "\}"
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $h; close $f
