# Device choice bench: an inverter of each candidate nfet/pfet pair, drawn at the
# cells' sizes (nfet W=0.52, pfet W=0.84, L=0.15), at VDD = 0.5 V, per corner of
# the technology table: switching point VM, pull-down/pull-up on-current ratio, and
# leakage with the input low and high.  One ngspice session per corner.
# (pfet_01v8_lvt has no L=0.15 bin in the kit models, so it is not a candidate here.)
# usage: tclsh sim/device_choice.tcl OUTDIR  -> prints a Markdown table
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tech hamsff_tech.tcl]
source [file join $top sim spice_common.tcl]
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
set pairs {
    {nfet_01v8 pfet_01v8}
    {nfet_01v8 pfet_01v8_hvt}
    {nfet_01v8_lvt pfet_01v8}
}
set vdd 0.5
puts "| corner | nfet | pfet | VM at 0.5 V (V) | Ion,n / Ion,p | leakage in=0 (pA) | leakage in=1 (pA) |"
puts "|---|---|---|---|---|---|---|"
foreach corner [dict keys $::hamsff::corners] {
    set dir $outdir/$corner
    spice_rundir $dir
    set d [open $dir/dev.sp w]
    puts $d "* device choice, corner $corner"
    spice_models $d $corner
    set k 0
    foreach p $pairs {
        lassign $p n pp
        # inverter for VM and leakage
        puts $d "Vdd$k vdd$k 0 $vdd"
        puts $d "Vin$k in$k 0 0"
        puts $d "XN$k out$k in$k 0 0 sky130_fd_pr__$n w=0.52 l=0.15"
        puts $d "XP$k out$k in$k vdd$k vdd$k sky130_fd_pr__$pp w=0.84 l=0.15"
        # on-currents at |Vgs| = |Vds| = VDD
        puts $d "Vdn$k dn$k 0 $vdd"
        puts $d "XNon$k dn$k vg$k 0 0 sky130_fd_pr__$n w=0.52 l=0.15"
        puts $d "Vgn$k vg$k 0 $vdd"
        puts $d "Vdp$k dp$k 0 0"
        puts $d "XPon$k dp$k 0 sp$k sp$k sky130_fd_pr__$pp w=0.84 l=0.15"
        puts $d "Vsp$k sp$k 0 $vdd"
        incr k
    }
    puts $d ".control"
    puts $d "op"
    for {set i 0} {$i < $k} {incr i} {
        puts $d "let ionn$i = abs(i(vdn$i))"
        puts $d "let ionp$i = abs(i(vsp$i))"
        puts $d "let leak0_$i = abs(i(vdd$i))"
        puts $d "echo on $i \$&ionn$i \$&ionp$i \$&leak0_$i"
    }
    for {set i 0} {$i < $k} {incr i} {
        puts $d "alter Vin$i dc=$vdd"
    }
    puts $d "op"
    for {set i 0} {$i < $k} {incr i} {
        puts $d "let leak1_$i = abs(i(vdd$i))"
        puts $d "echo off $i \$&leak1_$i"
    }
    for {set i 0} {$i < $k} {incr i} {
        puts $d "alter Vin$i dc=0"
    }
    for {set i 0} {$i < $k} {incr i} {
        puts $d "dc Vin$i 0 $vdd 0.0005"
        puts $d "meas dc vm$i when v(out$i)=v(in$i)"
        puts $d "echo vm $i \$&vm$i"
    }
    puts $d ".endc"
    puts $d ".end"
    close $d
    catch {exec sh -c "cd '$dir' && ngspice -b dev.sp" 2>@1} log
    set f [open $dir/dev.log w]; puts $f $log; close $f
    foreach line [split $log \n] {
        if {[regexp {^on (\d+) (\S+) (\S+) (\S+)} $line -> i a b c]} { set on($i) [list $a $b $c] }
        if {[regexp {^off (\d+) (\S+)} $line -> i a]} { set off($i) $a }
        if {[regexp {^vm (\d+) (\S+)} $line -> i a]} { set vm($i) $a }
    }
    for {set i 0} {$i < $k} {incr i} {
        lassign [lindex $pairs $i] n pp
        if {![info exists on($i)] || ![info exists vm($i)] || ![info exists off($i)]} { puts "| $corner | $n | $pp | failed | | | |"; continue }
        lassign $on($i) ionn ionp leak0
        puts [format "| %s | %s | %s | %.3f | %.2f | %.1f | %.1f |" $corner $n $pp $vm($i) [expr {$ionn/$ionp}] [expr {$leak0*1e12}] [expr {$off($i)*1e12}]]
    }
    array unset on; array unset off; array unset vm
}
