# Per device flavour and length: drain current per um of width at |Vgs| = |Vds| = VDD
# (VDD 0.2, 0.3, 0.5 V) and off-current at Vgs = 0, |Vds| = 0.5 V, W = 1 um, at every
# study corner; one ngspice session per corner (.op only).  Prints CSV:
#   corner,flavour,l,vdd,ion_per_um,ioff_per_um
# usage: tclsh study/devices_dc.tcl OUTDIR
source [file join [file dirname [info script]] study.tcl]
set outdir [file normalize [lindex $argv 0]]
set devs {n {0.15 0.18 0.25 0.35 0.5 1.0} nlvt {0.15 0.18 0.25 0.35 0.5 1.0} p {0.15 0.18 0.2 0.25 0.35 0.5 1.0} phvt {0.15 0.18 0.2 0.25 0.35 0.5 1.0} plvt {0.35 0.5 1.0 1.5 2.0 4.0}}
set vdds {0.2 0.3 0.5}
puts "corner,flavour,l,vdd,ion_per_um,ioff_per_um"
foreach corner [study::corners] {
    set dir [file join $outdir $corner]
    bench::deckdir $dir
    set d "* device currents $corner\n[bench::lib_line $corner]\n$bench::options\n"
    set k 0; set names {}
    foreach {f ls} $devs {
        set model [dict get $study::flavour $f]
        set pol [expr {[string index $f 0] eq "n" ? 1 : -1}]
        foreach l $ls {
            foreach v $vdds {
                # on: gate and drain at VDD; off: gate at source, drain at 0.5 V
                append d "Vd$k d$k 0 [expr {$pol * $v}]\nX$k d$k d$k 0 0 sky130_fd_pr__$model w=1 l=$l\n"
                append d "Vo$k o$k 0 [expr {$pol * 0.5}]\nXo$k o$k 0 0 0 sky130_fd_pr__$model w=1 l=$l\n"
                lappend names [list $k $f $l $v]
                incr k
            }
        }
    }
    append d ".control\nop\n"
    foreach n $names { set k [lindex $n 0]; append d "echo cur $k \$&i(Vd$k) \$&i(Vo$k)\n" }
    append d ".endc\n.end\n"
    bench::writefile [file join $dir dc.sp] $d
    lassign [bench::ngspice $dir dc.sp] log secs
    foreach line [split $log \n] {
        if {[regexp {^cur (\d+) (\S+) (\S+)} $line -> k ion ioff]} {
            lassign [lindex $names $k] - f l v
            puts "$corner,$f,$l,$v,[expr {abs($ion)}],[expr {abs($ioff)}]"
        }
    }
}
