# Functional check: an extracted netlist in ngspice against the cell's Verilog model in
# Icarus, on the same seeded random vectors, cycle by cycle, for every corner of the
# technology table (one ngspice session per corner, the supplies swept inside it).
#
# usage: tclsh sim/funcsim.tcl CELL NETLIST OUTDIR [cycles] [seed] [corners]
# Exit 0 when every corner/supply agrees; prints one line per corner/supply.
#
# Timeline of cycle i (period P): inputs change at i*P, CLK rises at (i+0.25)P and
# falls at (i+0.75)P, Q is sampled at (i+0.99)P.  Async pins change with the inputs,
# so their release comes 0.25P before a rising clock edge.

set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top sim spice_common.tcl]

lassign $argv cell netlist outdir cycles seed only_corners
if {$cycles eq ""} { set cycles 80 }
if {$seed eq ""} { set seed 12345 }
set netlist [file normalize $netlist]
file mkdir $outdir
set outdir [file normalize $outdir]

# Pins from the hand-written schematic's .subckt line.
proc subckt_pins {cell} {
    set f [open [file join $::top cells $cell $cell.spice]]; set text [read $f]; close $f
    regexp -line "^\\.subckt $cell (.*)$" $text -> pins
    return $pins
}
set pins [subckt_pins $cell]
# Connections follow the netlist under test, by pin name.
proc netlist_pins {file cell} {
    set f [open $file]; set text [read $f]; close $f
    if {![regexp -line -nocase "^\\.subckt $cell (.*)$" $text -> p]} { error "no .subckt $cell in $file" }
    return [string trim $p]
}
set supplies {VGND VNB VPB VPWR}
set outputs [lmap p $pins {expr {$p in {Q Q_N} ? $p : [continue]}}]
set inputs  [lmap p $pins {expr {$p ni $supplies && $p ni $outputs && $p ne "CLK" ? $p : [continue]}}]

# Seeded vectors: D random; active-low async pins mostly inactive, sometimes low.
expr {srand($seed)}
set vectors {}
for {set i 0} {$i < $cycles} {incr i} {
    set row {}
    foreach p $inputs {
        if {[string match *_B $p]} { lappend row [expr {rand() < 0.15 ? 0 : 1}] } else { lappend row [expr {rand() < 0.5 ? 1 : 0}] }
    }
    lappend vectors $row
}
# Planted async cases where the cell has SET_B and RESET_B: both low, then each released
# while the other is still low (the order decides Q), then both released together with D.
set si [lsearch $inputs SET_B]; set ri [lsearch $inputs RESET_B]
if {$si >= 0 && $ri >= 0} {
    foreach {cyc s r} {10 0 0  11 1 0  12 1 1  20 0 0  21 0 1  22 1 1  30 0 0  31 1 1} {
        if {$cyc >= $cycles} continue
        set row [lindex $vectors $cyc]
        lset row $si $s; lset row $ri $r
        lset vectors $cyc $row
    }
}
# The first two cycles keep async pins inactive so the reference starts from a clocked state.
for {set i 0} {$i < 2} {incr i} {
    set row [lindex $vectors $i]
    foreach p $inputs k [lsearch -all $inputs *] { if {[string match *_B $p]} { lset row $k 1 } }
    lset vectors $i $row
}

# ---- Verilog reference --------------------------------------------------------
proc run_verilog {} {
    global top cell inputs outputs vectors cycles outdir
    set mem [open $outdir/vectors.mem w]
    foreach row $vectors { puts $mem [join $row ""] }
    close $mem
    set n [llength $inputs]
    set conn [join [concat [list ".CLK(CLK)"] [lmap p $inputs {format ".%s(%s)" $p $p}] [lmap p $outputs {format ".%s(%s)" $p $p}]] ", "]
    set tb [open $outdir/tb.v w]
    puts $tb "`timescale 1ns/1ps
module tb;
  reg CLK = 0; reg \[[expr {$n-1}]:0\] vec \[0:[expr {$cycles-1}]\];
  [join [lmap p $inputs {format "reg %s;" $p}] " "]
  [join [lmap p $outputs {format "wire %s;" $p}] " "]
  $cell dut ($conn);
  integer i;
  initial begin
    \$readmemb(\"$outdir/vectors.mem\", vec);
    for (i = 0; i < $cycles; i = i + 1) begin
      {[join $inputs ", "]} = vec\[i\];
      #25 CLK = 1; #50 CLK = 0; #24;
      \$display(\"cycle %0d [join [lmap p $outputs {format "%s=%%b" $p}] " "]\", i, [join $outputs ", "]);
      #1;
    end
    \$finish;
  end
endmodule"
    close $tb
    exec iverilog -g2005 -o $outdir/tb.vvp $outdir/tb.v [file join $top cells $cell $cell.v]
    set out [exec vvp -n $outdir/tb.vvp]
    set res {}
    foreach line [split $out \n] { if {[regexp {^cycle (\d+) (.*)$} $line -> i v]} { lappend res $i $v } }
    return $res
}

# ---- ngspice deck: one session per corner, supplies looped with alterparam --------
proc pwl_for {k vdd_expr} {
    global vectors cycles
    set pts [list 0 "{[lindex $vectors 0 $k]*vdd}"]
    set prev [lindex $vectors 0 $k]
    for {set i 1} {$i < $cycles} {incr i} {
        set v [lindex $vectors $i $k]
        if {$v != $prev} {
            lappend pts "{$i*per}" "{$prev*vdd}" "{$i*per+per/100}" "{$v*vdd}"
            set prev $v
        }
    }
    return "PWL([join $pts { }])"
}

proc run_spice {corner} {
    global top cell inputs outputs pins netlist cycles outdir
    set dir $outdir/$corner
    spice_rundir $dir
    set d [open $dir/func.sp w]
    puts $d "* $cell functional check, corner $corner"
    puts $d ".param vdd=1.8 per=10n"
    spice_models $d $corner
    puts $d ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15"
    puts $d ".include $netlist"
    puts $d "VPWR vpwr 0 {vdd}"
    puts $d "VCLK clk 0 PULSE(0 {vdd} {0.25*per} {per/100} {per/100} {0.5*per-per/100} {per})"
    foreach p $inputs k [lsearch -all $inputs *] { puts $d "V$p [string tolower $p] 0 [pwl_for $k vdd]" }
    set conn [lmap p [netlist_pins $netlist $cell] {expr {$p in {VGND VNB} ? 0 : $p in {VPB VPWR} ? "vpwr" : [string tolower $p]}}]
    puts $d "Xdut $conn $cell"
    foreach p $outputs { puts $d "Cload_$p [string tolower $p] 0 2f" }
    puts $d ".control"
    foreach {vdd per} $::hamsff::check_period {
        puts $d "alterparam vdd=$vdd"
        puts $d "alterparam per=${per}n"
        puts $d "reset"
        puts $d "tran [expr {$per/200.0}]n [expr {$cycles*$per}]n"
        puts $d "let i = 0"
        puts $d "while i < $cycles"
        puts $d "  let ts = (i + 0.99) * $per * 1e-9"
        foreach p $outputs {
            puts $d "  meas tran s_$p find v([string tolower $p]) at=\$&ts"
            puts $d "  echo sample $vdd \$&i $p \$&s_$p"
        }
        puts $d "  let i = i + 1"
        puts $d "end"
    }
    puts $d ".endc"
    puts $d ".end"
    close $d
    set t0 [clock milliseconds]
    catch {exec sh -c "cd '$dir' && ngspice -b func.sp" 2>@1} log
    set f [open $dir/func.log w]; puts $f $log; close $f
    set res {}
    foreach line [split $log \n] {
        if {[regexp {^sample (\S+) (\d+) (\S+) (\S+)} $line -> vdd i p v]} {
            set bit [expr {$v > 0.9 * $vdd ? 1 : $v < 0.1 * $vdd ? 0 : "x"}]
            dict lappend res $vdd $i "$p=$bit"
        }
    }
    return [list $res [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

set reference [run_verilog]
set failed 0
if {$only_corners eq ""} { set only_corners [dict keys $::hamsff::corners] }
foreach corner $only_corners {
    lassign [run_spice $corner] res secs
    foreach {vdd -} $::hamsff::check_period {
        set got {}
        if {[dict exists $res $vdd]} {
            set samples [dict get $res $vdd]
            foreach {i v} $samples { dict set got $i [join $v " "] }
        }
        set bad 0; set first ""
        foreach {i want} $reference {
            set have [expr {[dict exists $got $i] ? [dict get $got $i] : "missing"}]
            if {$have ne $want} { incr bad; if {$first eq ""} { set first "cycle $i: spice $have, verilog $want" } }
        }
        set status [expr {$bad ? "FAIL" : "ok"}]
        if {$bad} { incr failed }
        puts "funcsim $cell $corner ${vdd}V: $status, [expr {[llength $reference]/2 - $bad}]/[expr {[llength $reference]/2}] cycles agree (session ${secs}s) $first"
    }
}
exit [expr {$failed ? 1 : 0}]
