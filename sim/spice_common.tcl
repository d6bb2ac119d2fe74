# Shared by the sim/ benches: the run folder's .spiceinit and the model header of a deck,
# for one corner of the technology table.
proc spice_rundir {dir} {
    file mkdir $dir
    set f [open $dir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck"; close $f
}
proc spice_models {deck corner} {
    lassign [dict get $::hamsff::corners $corner] section temp
    puts $deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    puts $deck ".temp $temp"
}
