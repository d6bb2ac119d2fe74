# Functional check: extracted netlists in ngspice against the cell's Verilog model in
# Icarus, on the same seeded stimulus, sampled several times per clock cycle, for every
# corner of the technology table.  One ngspice session per corner holds every netlist
# under test (models loaded once); the supplies of the check are swept inside it.
#
# usage: tclsh sim/funcsim.tcl CELL OUTDIR ?-cycles N? ?-seed S? ?-corners {tt_027C ss_027C}?
#                              ?-supplies {1.8 0.5}? ?-model FILE.v? ?-reuse DIR? TAG=NETLIST ...
# Prints one line per netlist, corner and supply; exit 0 when every one agrees.
# -reuse DIR: compare the samples of an earlier run into DIR (same stimulus, same netlist
# under the same tag) against this run's model instead of simulating them again; used to
# check another model (a planted fault) against the genuine cell's waveforms.
#
# Timeline of cycle i, in ticks of P/100 (P the check period of the supply):
#   CLK rises at tick 30 and falls at tick 80 (1-tick ramps centred there).
#   Inputs ramp over half a tick (a quarter tick either side of their change).
#   Q is sampled at ticks 28 (just before the rising edge), 55 (after it), 78 (just
#   before the falling edge) and 98 (after it): a negative-edge cell or model, or a
#   latch that is transparent in either phase, disagrees at some of them.
#   The data input changes at ticks drawn from d_slots: close before the rising edge (19)
#   and after it (36), between the edges (50), at and around the falling edge (79-81).
#   Async pins are asserted and released at async_slots only, each far enough from the
#   rising edge for recovery/removal and at least 0.17 P before the next sample.
# Start state: every input is driven by its own source from t = 0 (async pins inactive), so
# the first clock edge (tick 30 of cycle 0) drives master and slave to the rails from a
# defined D, whatever operating point ngspice started from; until then the Verilog reference
# holds x and those samples are not compared.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top sim spice_common.tcl]
source [file join $top cells cells.tcl]

set rise_tick 30
set fall_tick 80
set sample_ticks {28 55 78 98}
set d_slots {5 19 36 50 79 80 81 90}
set async_slots {5 60 80}

# ---- arguments ------------------------------------------------------------------
set cell [lindex $argv 0]
set outdir [file normalize [lindex $argv 1]]
set opts [dict create -cycles 80 -seed 12345 -corners $::hamsff::check_corners \
    -supplies [dict keys $::hamsff::check_period] \
    -model [file join $top cells $cell $cell.v] -reuse ""]
set netlists {}
foreach a [lrange $argv 2 end] {
    if {[info exists want]} { dict set opts $want $a; unset want; continue }
    if {[dict exists $opts $a]} { set want $a; continue }
    if {![regexp {^(\w+)=(.+)$} $a -> tag path]} { error "funcsim: bad argument $a" }
    dict set netlists $tag [file normalize $path]
}
if {![dict size $netlists]} { error "funcsim: no netlist given (TAG=NETLIST)" }
set cycles [dict get $opts -cycles]
set model [file normalize [dict get $opts -model]]
# the supplies of this run, each with its check period (ns)
set periods [dict filter $::hamsff::check_period script {v p} {expr {$v in [dict get $opts -supplies]}}]
if {![dict size $periods]} { error "funcsim: no check period for supplies [dict get $opts -supplies]" }
file mkdir $outdir

# ---- pins from the cell description ------------------------------------------------
set clock [hamsff::pins_of $cell clock]
set data [hamsff::pins_of $cell data]
set async [hamsff::pins_of $cell preset clear]
set outputs [hamsff::pins_of $cell output]
set inputs [concat $data $async]
proc inactive {p} { return [hamsff::inactive_level $::cell $p] }

# ---- stimulus: a list of {tick pin value}, ticks absolute -----------------------------
expr {srand([dict get $opts -seed])}
proc pick {list} { return [lindex $list [expr {int(rand() * [llength $list])}]] }
set events {}
set level {}
foreach p $data { dict set level $p [expr {rand() < 0.5}]; lappend events [list 0 $p [dict get $level $p]] }
foreach p $async { dict set level $p [inactive $p]; lappend events [list 0 $p [dict get $level $p]] }
# Fixed async sequences {slot {pin value ...} ...} by cycle, where the cell has a preset
# and a clear: both asserted, then released one at a time in both orders; clear then
# preset asserted, released over two cycles.
proc active_level {p} { return [expr {1 - [inactive $p]}] }
set preset [hamsff::pins_of $cell preset]; set clear [hamsff::pins_of $cell clear]
set fixed {}
if {[llength $preset] && [llength $clear]} {
    lassign [list [lindex $preset 0] [lindex $clear 0]] ps cl
    foreach {a b} [list $ps $cl $cl $ps] c {10 20} {
        dict set fixed $c [list 5 [list $a [active_level $a] $b [active_level $b]] 60 [list $a [inactive $a]] 80 [list $b [inactive $b]]]
    }
    dict set fixed 30 [list 5 [list $cl [active_level $cl]] 60 [list $ps [active_level $ps]]]
    dict set fixed 31 [list 5 [list $cl [inactive $cl]] 60 [list $ps [inactive $ps]]]
}
# k distinct slots out of a list, in order
proc draw {list k} {
    set out {}
    for {set j 0} {$j < $k} {incr j} {
        set i [expr {int(rand() * [llength $list])}]
        lappend out [lindex $list $i]; set list [lreplace $list $i $i]
    }
    return [lsort -integer $out]
}
for {set i 0} {$i < $cycles} {incr i} {
    set base [expr {$i * 100}]
    # data: up to two changes per cycle at distinct slots
    foreach p $data {
        foreach s [draw $d_slots [pick {0 1 1 2}]] {
            dict set level $p [expr {![dict get $level $p]}]
            lappend events [list [expr {$base + $s}] $p [dict get $level $p]]
        }
    }
    if {$i < 2 || ![llength $async]} continue
    if {[dict exists $fixed $i]} {
        foreach {s pv} [dict get $fixed $i] {
            foreach {p v} $pv {
                if {[dict get $level $p] == $v} continue
                dict set level $p $v
                lappend events [list [expr {$base + $s}] $p $v]
            }
        }
        continue
    }
    # random: assert rarely, release often; never release two active pins at one slot
    foreach s $async_slots {
        set released 0
        foreach p $async {
            set active [expr {[dict get $level $p] != [inactive $p]}]
            if {!$active && rand() < 0.05} {
                dict set level $p [expr {1 - [inactive $p]}]
            } elseif {$active && !$released && rand() < 0.5} {
                dict set level $p [inactive $p]; set released 1
            } else continue
            lappend events [list [expr {$base + $s}] $p [dict get $level $p]]
        }
    }
}
set samples {}
for {set i 0} {$i < $cycles} {incr i} {
    foreach s $sample_ticks { lappend samples [expr {$i * 100 + $s}] }
}
proc sample_name {tick} {
    set c [expr {$tick / 100}]; set s [expr {$tick % 100}]
    set where [expr {$s < $::rise_tick ? "before rise" : $s < $::fall_tick ? "after rise" : "after fall"}]
    return "cycle $c tick $s ($where)"
}

# ---- Verilog reference: the same events, zero delay, sampled at the same ticks ----------
proc run_verilog {} {
    global cell model outputs inputs clock events samples cycles outdir rise_tick fall_tick
    set timeline {}
    foreach e $events { lassign $e t p v; lappend timeline [list $t 0 "$p = 1'b$v;"] }
    for {set i 0} {$i < $cycles} {incr i} {
        lappend timeline [list [expr {$i*100 + $rise_tick}] 1 "$clock = 1'b1;"] [list [expr {$i*100 + $fall_tick}] 1 "$clock = 1'b0;"]
    }
    set fmt [join [lmap p $outputs {string cat "%b"}] " "]
    foreach t $samples { lappend timeline [list $t 2 "\$display(\"sample $t $fmt\", [join $outputs ", "]);"] }
    set now 0
    set body {}
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 $timeline]] {
        lassign $e t - stmt
        if {$t > $now} { lappend body "#[expr {$t - $now}];"; set now $t }
        lappend body $stmt
    }
    set conn [join [lmap p [concat $clock $inputs $outputs] {format ".%s(%s)" $p $p}] ", "]
    set tb [open $outdir/tb.v w]
    puts $tb "`timescale 1ns/1ps
module tb;
  reg $clock = 1'b0;
  [join [lmap p $inputs {format "reg %s;" $p}] " "]
  [join [lmap p $outputs {format "wire %s;" $p}] " "]
  $cell dut ($conn);
  initial begin
    [join $body "\n    "]
    \$finish;
  end
endmodule"
    close $tb
    exec iverilog -g2005 -o $outdir/tb.vvp $outdir/tb.v $model
    set res {}
    foreach line [split [exec vvp -n $outdir/tb.vvp] \n] {
        if {[regexp {^sample (\d+) (.*)$} $line -> t v]} { dict set res $t [split $v " "] }
    }
    return $res
}

# ---- ngspice: one session per corner, every netlist, supplies looped with alterparam ------
proc pwl_for {pin} {
    global events
    set pts {}
    set prev ""
    foreach e [lsearch -all -inline -index 1 $events $pin] {
        lassign $e t - v
        if {$prev eq ""} { lappend pts 0 "{$v*vdd}"; set prev $v; continue }
        # half-tick ramps: changes one tick apart (79, 80, 81) keep increasing time points
        lappend pts "{[expr {$t - 0.25}]*per/100}" "{$prev*vdd}" "{[expr {$t + 0.25}]*per/100}" "{$v*vdd}"
        set prev $v
    }
    return "PWL([join $pts { }])"
}
proc node {tag p} { return [expr {$p in {VGND VNB} ? 0 : $p in {VPB VPWR} ? "vpwr" : [string tolower $p]}] }
proc out_node {tag p} { return [string tolower ${p}_$tag] }

proc run_spice {corner} {
    global cell inputs outputs clock netlists cycles outdir samples opts
    set dir $outdir/$corner
    spice_rundir $dir
    set d [open $dir/func.sp w]
    puts $d "* $cell functional check, corner $corner"
    puts $d ".param vdd=1.8 per=10n"
    spice_models $d $corner
    puts $d ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15"
    puts $d "VPWR vpwr 0 {vdd}"
    puts $d "V$clock [string tolower $clock] 0 PULSE(0 {vdd} {0.295*per} {per/100} {per/100} {0.49*per} {per})"
    foreach p $inputs { puts $d "V$p [string tolower $p] 0 [pwl_for $p]" }
    dict for {tag path} $netlists {
        set ports [spice_renamed_subckt $cell $path ${cell}__$tag $dir/$tag.spice]
        puts $d ".include $dir/$tag.spice"
        puts $d "X$tag [lmap p $ports {expr {$p in $outputs ? [out_node $tag $p] : [node $tag $p]}}] ${cell}__$tag"
        foreach p $outputs { puts $d "Cload_${p}_$tag [out_node $tag $p] 0 2f" }
    }
    puts $d ".control"
    foreach {vdd per} $::periods {
        puts $d "alterparam vdd=$vdd"
        puts $d "alterparam per=${per}n"
        puts $d "reset"
        puts $d "tran [expr {$per/200.0}]n [expr {$cycles*$per}]n"
        foreach t $samples {
            foreach tag [dict keys $netlists] {
                foreach p $outputs {
                    puts $d "meas tran s_$p find v([out_node $tag $p]) at=[expr {$t * $per / 100.0}]n"
                    puts $d "echo sample $vdd $tag $t $p \$&s_$p"
                }
            }
        }
    }
    puts $d ".endc"
    puts $d ".end"
    close $d
    set t0 [clock milliseconds]
    set reuse [dict get $opts -reuse]
    if {$reuse ne ""} {
        set log [reused_log $dir/func.sp [file normalize $reuse]/$corner]
    } else {
        # stdout alone: a warning on stderr could split a sample line
        catch {exec sh -c "cd '$dir' && ngspice -b func.sp > func.log 2> func.err"}
        set f [open $dir/func.log]; set log [read $f]; close $f
    }
    set res {}
    foreach line [split $log \n] {
        if {[regexp {^sample (\S+) (\S+) (\d+) (\S+) (\S+)} $line -> vdd tag t p v]} {
            set bit [expr {![string is double -strict $v] ? "x" : $v > 0.9 * $vdd ? 1 : $v < 0.1 * $vdd ? 0 : "x"}]
            dict lappend res "$vdd $tag $t" $bit
        }
    }
    return [list $res [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# The stimulus of a deck: its sources and analyses (the lines that decide the waveforms).
proc stimulus_of {deck} {
    set f [open $deck]; set t [read $f]; close $f
    return [lmap l [split $t \n] {expr {[regexp {^(V|\.param|\.lib|\.temp|\.options|alterparam|tran )} $l] ? $l : [continue]}}]
}
# The log of an earlier run in DIR whose deck has this deck's stimulus.
proc reused_log {deck dir} {
    if {![file exists $dir/func.sp] || ![file exists $dir/func.log]} { error "funcsim -reuse: no earlier run in $dir" }
    if {[stimulus_of $deck] ne [stimulus_of $dir/func.sp]} { error "funcsim -reuse: $dir was run with another stimulus" }
    set f [open $dir/func.log]; set log [read $f]; close $f
    return $log
}

set reference [run_verilog]
set failed 0
foreach corner [dict get $opts -corners] {
    lassign [run_spice $corner] res secs
    foreach {vdd -} $periods {
        foreach tag [dict keys $netlists] {
            set bad 0; set n 0; set first ""; set edges {}
            foreach t $samples {
                set want [expr {[dict exists $reference $t] ? [dict get $reference $t] : "missing"}]
                if {"x" in $want || "z" in $want} continue  ;# the model's state is not yet defined
                incr n
                set have [expr {[dict exists $res "$vdd $tag $t"] ? [dict get $res "$vdd $tag $t"] : "missing"}]
                if {$have ne $want} {
                    incr bad
                    if {$first eq ""} { set first "first at [sample_name $t]: spice $have, verilog $want" }
                }
            }
            set ok [expr {$n > 0 && !$bad}]
            if {!$ok} { incr failed }
            puts "funcsim $cell $tag $corner ${vdd}V: [expr {$ok ? "ok" : "FAIL"}], [expr {$n - $bad}]/$n samples agree, 4 per cycle at ticks [join $::sample_ticks ,] of 100 (session ${secs}s) $first"
        }
    }
}
exit [expr {$failed ? 1 : 0}]
