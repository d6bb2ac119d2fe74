# The Verilog model of each cell against the flip-flop its description and every committed
# Liberty file state (ff group: clocked_on, next_state, clear, preset, clear_preset_var1;
# the output pin's function).  Each ff statement becomes a reference module (Liberty ff
# semantics: state loaded on the rising edge of clocked_on, clear/preset act while true);
# the model and all references run in one Icarus simulation on the same seeded sequence,
# one input changing at a time, and Q is compared after every change.  So a model, a
# description and a Liberty file that disagree cannot all pass.
# Planted faults, in the same simulation, must each disagree: the model made negative-edge,
# a Liberty ff with next_state inverted, one with clocked_on inverted, a description with
# next_state inverted, and (cells with preset and clear) a Liberty clear_preset_var1 flipped.
# usage: tclsh tests/check_model.tcl CELL ...     prints PASS/FAIL lines, exits 0/1
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source cells/cells.tcl
set cells $argv
if {![llength $cells]} { set cells [hamsff::cell_names] }
set W build/tests/model
file mkdir $W
set failed 0
proc record {name ok detail} {
    if {!$ok} { incr ::failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name [string map {\n " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Liberty boolean expression -> Verilog (', ! not; & * and; | + or; ^ xor; juxtaposition and).
proc vexpr {e} {
    set e [string trim $e]
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)'} $e {(!\1)} e
    while {[regsub -all {\(([^()]*)\)'} $e {(!(\1))} e]} {}
    regsub -all {\)'} $e {)__NOT__} e
    if {[string match *__NOT__* $e]} { error "unsupported postfix ' after a parenthesis: $e" }
    regsub -all {([A-Za-z0-9_)])\s+([A-Za-z_(!])} $e {\1 \& \2} e
    set e [string map {& " && " * " && " | " || " + " || " ^ " ^ "} $e]
    regsub -all {\s+} $e " " e
    return [string trim $e]
}
proc level {v} {
    switch -- $v { H { return "1'b1" } L { return "1'b0" } N { return "IQ" } T { return "!IQ" } X { return "1'bx" } }
    error "clear_preset_var1 '$v' unknown"
}

# An ff statement (dict: clocked_on next_state ?clear? ?preset? ?clear_preset_var1?) and
# the output function as a Verilog module with the cell's ports.
proc ff_module {name ports outputs ff function} {
    set clk [vexpr [dict get $ff clocked_on]]
    set ns [vexpr [dict get $ff next_state]]
    set clr [expr {[dict exists $ff clear] ? [vexpr [dict get $ff clear]] : "1'b0"}]
    set pre [expr {[dict exists $ff preset] ? [vexpr [dict get $ff preset]] : "1'b0"}]
    set both [expr {[dict exists $ff clear_preset_var1] ? [level [dict get $ff clear_preset_var1]] : "1'bx"}]
    set q [string map {IQ_N (!IQ) IQN (!IQ)} [vexpr $function]]
    set ins [lmap p $ports {expr {$p in $outputs ? [continue] : "input wire $p"}}]
    return "module $name ([join [concat $ins [lmap p $outputs {string cat "output wire " $p}]] ", "]);
  reg IQ;
  wire clk_ = $clk; wire clr_ = $clr; wire pre_ = $pre;
  always @(posedge clk_) if (!clr_ && !pre_) IQ <= $ns;
  always @* if (clr_ && pre_) IQ = $both; else if (clr_) IQ = 1'b0; else if (pre_) IQ = 1'b1;
  assign [lindex $outputs 0] = $q;
endmodule
"
}

# The ff group and the output pin's function of CELL in a Liberty text.
proc liberty_ff {text cell out} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { error "no cell $cell" }
    set j [string first "cell (\"" $text [expr {$i + 1}]]
    set body [string range $text $i [expr {$j < 0 ? "end" : $j - 1}]]
    if {![regexp {ff\s*\([^)]*\)\s*\{([^\}]*)\}} $body -> ffb]} { error "no ff group" }
    set ff {}
    foreach {- k v} [regexp -all -inline {(\w+)\s*:\s*"?([^";]*)"?\s*;} $ffb] { dict set ff $k [string trim $v] }
    set pat [string cat {pin \("} $out {"\)\s*\{[^\}]*?function\s*:\s*"([^"]*)"}]
    if {![regexp $pat $body -> fn]} { error "no function on pin $out" }
    return [list $ff $fn]
}

# A testbench: every module in MODS driven alike; mismatches of Q against the model counted.
proc testbench {cell ports outputs mods steps seed} {
    set ins [lmap p $ports {expr {$p in $outputs ? [continue] : $p}}]
    set q [lindex $outputs 0]
    set t "`timescale 1ns/1ps\nmodule tb;\n"
    append t "  reg [join $ins ", "];\n  integer i, k, seed, changes;\n"
    foreach m $mods { append t "  wire q_$m;\n  integer bad_$m; integer first_$m;\n" }
    foreach m $mods {
        set conn [join [concat [lmap p $ins {format ".%s(%s)" $p $p}] [list ".$q\(q_$m\)"]] ", "]
        append t "  $m u_$m ($conn);\n"
    }
    append t "  initial begin\n    seed = $seed; changes = 0;\n"
    foreach p $ins {
        set lv [expr {[hamsff::pin_role $cell $p] in {preset clear} ? [hamsff::inactive_level $cell $p] : 0}]
        append t "    $p = 1'b$lv;\n"
    }
    foreach m $mods { append t "    bad_$m = 0; first_$m = -1;\n" }
    # start from a defined state: one clock pulse with the inputs inactive
    set clk [hamsff::pins_of $cell clock]
    append t "    #5 $clk = 1; #5 $clk = 0; #5;\n"
    append t "    for (i = 0; i < $steps; i = i + 1) begin\n      k = \$unsigned(\$random(seed)) % [llength $ins];\n"
    append t "      case (k)\n"
    foreach p $ins j [lsearch -all $ins *] {
        # async pins are asserted less often than they are released
        if {[hamsff::pin_role $cell $p] in {preset clear}} {
            set in [hamsff::inactive_level $cell $p]
            append t "        $j: $p = ($p == 1'b$in) ? ((\$unsigned(\$random(seed)) % 3) == 0 ? !$p : $p) : !$p;\n"
        } else {
            append t "        $j: $p = !$p;\n"
        }
    }
    append t "      endcase\n      #5;\n"
    foreach m [lrange $mods 1 end] {
        append t "      if (q_$m !== q_[lindex $mods 0]) begin bad_$m = bad_$m + 1; if (first_$m < 0) first_$m = i; end\n"
    }
    append t "    end\n"
    foreach m [lrange $mods 1 end] { append t "    \$display(\"result $m %0d %0d\", bad_$m, first_$m);\n" }
    append t "    \$finish;\n  end\nendmodule\n"
    return $t
}

set libs [lsort [glob -nocomplain lib/hamsff__*.lib]]
if {![llength $libs]} { record model-vs-liberty 0 "no committed Liberty in lib/" }
foreach cell $cells {
    set name model-vs-liberty-and-description_$cell
    if {[catch {
        set ports [hamsff::pins_of $cell]
        set outputs [hamsff::pins_of $cell output]
        set out [lindex $outputs 0]
        set clk [hamsff::pins_of $cell clock]
        set mods {}; set src ""
        # the model itself, and its planted negative-edge copy
        set v [slurp cells/$cell/$cell.v]
        append src $v\n
        lappend mods $cell
        if {![regsub -all "posedge\\s+$clk\\M" $v "negedge $clk" vn]} { error "no posedge $clk in the model" }
        regsub "module\\s+$cell\\M" $vn "module fault_model_negedge" vn
        append src $vn\n
        set faults [list fault_model_negedge]
        # the description
        set dff [hamsff::cell_get $cell ff]
        set dfn [hamsff::cell_get $cell pins $out function]
        append src [ff_module desc $ports $outputs $dff $dfn]
        set refs [list desc]
        append src [ff_module fault_desc_next_state $ports $outputs [dict replace $dff next_state "!([dict get $dff next_state])"] $dfn]
        lappend faults fault_desc_next_state
        # every committed Liberty file
        foreach l $libs {
            set corner [regsub {^hamsff__} [file rootname [file tail $l]] ""]
            # a cell a file leaves out (named in its header: it does not work at that corner;
            # tests/check_liberty.tcl requires a docs/not-yet-met.md row for it)
            # (or by the file's stated-supply rule, which names no cell: "Holds only the cells ...")
            if {[string first "cell (\"$cell\")" [slurp $l]] < 0 && ([regexp "Not characterised here \[^\n\]*$cell" [slurp $l]] || [regexp {Holds only the cells whose stated lowest supply} [slurp $l]])} continue
            lassign [liberty_ff [slurp $l] $cell $out] lff lfn
            append src [ff_module lib_$corner $ports $outputs $lff $lfn]
            lappend refs lib_$corner
            if {![info exists planted_in] || $planted_in ne $cell} {
                set planted_in $cell
                append src [ff_module fault_lib_next_state $ports $outputs [dict replace $lff next_state "([dict get $lff next_state])'"] $lfn]
                append src [ff_module fault_lib_clocked_on $ports $outputs [dict replace $lff clocked_on "([dict get $lff clocked_on])'"] $lfn]
                lappend faults fault_lib_next_state fault_lib_clocked_on
                if {[dict exists $lff clear_preset_var1]} {
                    set flip [dict get {H L L H N T T N X H} [dict get $lff clear_preset_var1]]
                    append src [ff_module fault_lib_clear_preset_var1 $ports $outputs [dict replace $lff clear_preset_var1 $flip] $lfn]
                    lappend faults fault_lib_clear_preset_var1
                }
            }
        }
        set all [concat $mods $refs $faults]
        spit $W/$cell.v $src
        spit $W/${cell}_tb.v [testbench $cell $ports $outputs $all 4000 7]
        exec iverilog -g2005 -o $W/$cell.vvp $W/${cell}_tb.v $W/$cell.v
        set res {}
        foreach {- m b f} [regexp -all -inline -line {^result (\S+) (\d+) (-?\d+)$} [exec vvp -n $W/$cell.vvp]] { dict set res $m [list $b $f] }
        set bad {}
        foreach m $refs {
            if {![dict exists $res $m]} { lappend bad "$m: no result" } elseif {[lindex [dict get $res $m] 0]} { lappend bad "$m: [lindex [dict get $res $m] 0] of 4000 steps differ (first at step [lindex [dict get $res $m] 1])" }
        }
        record $name [expr {![llength $bad]}] "model vs description and [llength $libs] Liberty files, 4000 single-input steps: [expr {[llength $bad] ? [join $bad {; }] : "Q agrees at every step"}]"
        foreach m $faults {
            set n [expr {[dict exists $res $m] ? [lindex [dict get $res $m] 0] : 0}]
            record ${m}_caught_$cell [expr {$n > 0}] "$n of 4000 steps differ from the model"
        }
    } err]} { record $name 0 "could not run: $err" }
}
exit [expr {$failed ? 1 : 0}]
