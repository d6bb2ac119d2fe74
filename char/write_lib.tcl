# Assemble one Liberty file from the characteriser's cell groups.
# usage: tclsh char/write_lib.tcl CORNER FRAGDIR OUTFILE INDEXFILE CELL...
#   FRAGDIR/CELL/ holds each cell's result: CELL.frag and CELL.data, or CELL.fail
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top char corners.tcl]
set cells [lassign $argv corner fragdir out indexfile]
lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
set f [open $indexfile]; set ix [read $f]; close $f
if {[dict exists $::hamsffchar::corner_settings $corner]} { set ix [dict merge $ix [dict get $::hamsffchar::corner_settings $corner]] }
set slews [dict get $ix slews]; set loads [dict get $ix loads]
set cs [lmap i $::hamsffchar::constraint_points {lindex $slews $i}]
proc q {l} { return "\"[join $l {, }]\"" }
set lib "hamsff__$corner"
set h {}
proc H {args} { foreach a $args { append ::h $a \n } }
# cells that do not work at this corner (char.tcl wrote CELL.fail) are left out, named here
set left {}
foreach c $cells { if {[file exists [file join $fragdir $c $c.fail]]} { lappend left $c } }
H "/* $lib: hamsff flip-flops at $corner (models $section, $tempc C, VDD $vdd V)." \
  " * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice." \
  " * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into [set ::hamsffchar::slew_fanout] inv_1; load index: one to" \
  " * [set ::hamsffchar::fanout_max] kit inv_1 inputs (char/index.tcl, measured at this corner)." \
  " * Setup, hold, recovery, non_seq_hold and min_pulse_width: [expr {round($::hamsffchar::pushout * 100)}] % CLK->Q push-out criterion;" \
  " * removal and non_seq_setup: Q within 10 % of VDD of its level.  Every constraint bracketed to [expr {$::hamsffchar::resolution * 100}] % of the cell's CLK->Q" \
  " * (smaller of rise and fall, middle load) at the row's related-pin slew (its search resolution, ns, below, one" \
  " * value per row of the constraint tables); the passing end is written.  Thresholds: delay 50 %, transition 20-80 %." \
  " * Search resolution (ns):[join [lmap c $cells {expr {$c in $left ? [continue] : " $c [join [dict get [set fh [open [file join $fragdir $c $c.data]]; set dd [read $fh]; close $fh; set dd] resolution_by_slew] /]"}}] ,]." \
  "[expr {[lindex [dict get $::hamsff::liberty_corners $corner] 3] eq "stated" ? " * Holds only the cells whose stated lowest supply (reports/stated_supply.csv) is at or below $vdd V.\n" : ""}][expr {[llength $left] ? " * Not characterised here (the cell does not work at this corner): [join $left {, }].\n" : ""}] * Do not edit: regenerate with make. */"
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
H "    default_max_transition : [lindex $slews end];" "    default_fanout_load : 1;" \
  "    default_cell_leakage_power : 0;" "    default_inout_pin_cap : 0;" \
  "    default_input_pin_cap : 0;" "    default_output_pin_cap : 0;" "    default_leakage_power_density : 0;"
H "    voltage_map (\"VPWR\", $vdd);" "    voltage_map (\"VPB\", $vdd);" \
  "    voltage_map (\"VGND\", 0);" "    voltage_map (\"VNB\", 0);"
H "    lu_table_template (\"hamsff_del_7x7\") \{" "        variable_1 : input_net_transition;" \
  "        variable_2 : total_output_net_capacitance;" "        index_1 ([q $slews]);" "        index_2 ([q $loads]);" "    \}"
H "    lu_table_template (\"hamsff_cons_3x3\") \{" "        variable_1 : related_pin_transition;" \
  "        variable_2 : constrained_pin_transition;" "        index_1 ([q $cs]);" "        index_2 ([q $cs]);" "    \}"
H "    lu_table_template (\"hamsff_mpw_3\") \{" "        variable_1 : related_pin_transition;" \
  "        index_1 ([q $cs]);" "    \}"
H "    power_lut_template (\"hamsff_pwr_7x7\") \{" "        variable_1 : input_transition_time;" \
  "        variable_2 : total_output_net_capacitance;" "        index_1 ([q $slews]);" "        index_2 ([q $loads]);" "    \}"
H "    power_lut_template (\"hamsff_pwr_7\") \{" "        variable_1 : input_transition_time;" \
  "        index_1 ([q $slews]);" "    \}"
foreach c $cells {
    if {$c in $left} continue
    set f [open [file join $fragdir $c $c.frag]]; append h [read $f]; close $f
}
H "\}"
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $h; close $f
