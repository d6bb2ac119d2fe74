# A Liberty for the kit's sky130_fd_sc_hd__inv_1 at a corner the kit ships no Liberty
# for (below 1.28 V), for the two-flop path check only (written under build/).
# usage: tclsh char/char_inv.tcl CORNER WORKDIR OUTLIB INDEXFILE
# One ngspice session: A ramps (the corner's slew index), Y loaded (its load index);
# delays at 50 %, transitions 20-80 %, A capacitance from the charge of a rising ramp.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top char corners.tcl]
source [file join $top sim spice_common.tcl]
lassign $argv corner dir out indexfile
lassign [dict get $::hamsff::liberty_corners $corner] section tempc vdd
set f [open $indexfile]; set cs [read $f]; close $f
set slews [dict get $cs slews]; set loads [dict get $cs loads]
# time scale: longer than the slowest input ramp plus the slowest output edge
set T [expr {4.0 * [lindex $slews end]}]
file mkdir $dir
set dir [file normalize $dir]
set cell sky130_fd_sc_hd__inv_1
set d "* $cell at $corner\n.param sl=1n cl=1f\n.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $tempc\n"
append d ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15\n"
append d ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
append d "VPWR vpwr 0 $vdd\nVA a 0 PWL(0 0 {${T}n-sl/1.2} 0 {${T}n+sl/1.2} $vdd {[expr {3*$T}]n-sl/1.2} $vdd {[expr {3*$T}]n+sl/1.2} 0)\n"
append d "X1 a 0 0 vpwr vpwr y $cell\nCL y 0 {cl}\n.control\n"
set hv [expr {$vdd / 2.0}]; set v2 [expr {0.2 * $vdd}]; set v8 [expr {0.8 * $vdd}]
foreach s $slews { foreach l $loads {
    append d "alterparam sl=${s}n\nalterparam cl=${l}p\nreset\ntran [expr {$T/400.0}]n [expr {9*$T}]n 0 [expr {$T/400.0}]n\n"
    append d "meas tran f50 when v(y)=$hv fall=1\nmeas tran f8 when v(y)=$v8 fall=1\nmeas tran f2 when v(y)=$v2 fall=1\n"
    append d "meas tran r50 when v(y)=$hv rise=1\nmeas tran r2 when v(y)=$v2 rise=1\nmeas tran r8 when v(y)=$v8 rise=1\n"
    append d "meas tran qa integ i(va) from=[expr {0.5*$T}]n to=[expr {2*$T}]n\n"
    append d "let o1 = f50 - ${T}e-9\nlet o2 = f2 - f8\nlet o3 = r50 - [expr {3*$T}]e-9\nlet o4 = r8 - r2\nlet o5 = abs(qa)\n"
    append d "echo INV $s $l \$&o1 \$&o2 \$&o3 \$&o4 \$&o5\ndestroy all\n"
}}
append d "quit\n.endc\n.end\n"
set f [open $dir/inv.sp w]; puts -nonewline $f $d; close $f
spice_rundir $dir
catch {exec sh -c "cd '$dir' && ngspice -b inv.sp" 2>@1} log
set f [open $dir/inv.log w]; puts $f $log; close $f
set R {}
foreach line [split $log \n] { if {[regexp {^INV (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> s l a b c e q]} { dict set R $s $l [list $a $b $c $e $q] } }
proc g {x} { format %.4g [expr {$x * 1e9}] }
proc tab {name k} {
    global slews loads R
    set rows {}
    foreach s $slews { lappend rows "\"[join [lmap l $loads {g [lindex [dict get $R $s $l] $k]}] {, }]\"" }
    return "        $name (\"t\") {\n          index_1(\"[join $slews {, }]\");\n          index_2(\"[join $loads {, }]\");\n          values([join $rows {, }]);\n        }\n"
}
if {[catch {
    set cap [format %.4g [expr {[lindex [dict get $R [lindex $slews 1] [lindex $loads 1]] 4] / $vdd * 1e12}]]
    set lib "library (kit_inv_$corner) {
    delay_model : table_lookup;
    time_unit : \"1ns\";
    voltage_unit : \"1V\";
    current_unit : \"1mA\";
    leakage_power_unit : \"1nW\";
    pulling_resistance_unit : \"1kohm\";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : $tempc;
    nom_voltage : $vdd;
    lu_table_template (\"t\") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 (\"[join [lsearch -all $slews *] {, }]\");
        index_2 (\"[join [lsearch -all $loads *] {, }]\");
    }
    cell (\"$cell\") {
      pin (\"A\") {
        direction : input;
        capacitance : $cap;
      }
      pin (\"Y\") {
        direction : output;
        function : \"!A\";
        timing () {
        related_pin : \"A\";
        timing_sense : negative_unate;
[tab cell_fall 0][tab fall_transition 1][tab cell_rise 2][tab rise_transition 3]        }
      }
    }
}
"
} err]} { puts stderr "char_inv: $err"; exit 1 }
set f [open $out w]; puts -nonewline $f $lib; close $f
