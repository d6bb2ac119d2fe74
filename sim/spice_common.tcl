# Shared by the sim/ benches: the run folder's .spiceinit and the model header of a deck,
# for one corner of the technology table.
proc spice_rundir {dir} {
    file mkdir $dir
    # one thread: ngspice's OpenMP device loading made a 46-device cell's matrix load
    # 20x slower on a busy or 2-core machine (53 s against 2.7 s for the same transient)
    set f [open $dir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
}
proc spice_models {deck corner} {
    lassign [dict get $::hamsff::corners $corner] section temp
    puts $deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    puts $deck ".temp $temp"
}
