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

# A copy of a netlist (PATH) in FILE with the subckt CELL renamed NEW, so that several
# netlists of one cell share a deck (and EXTRA, if given, added before its .ends); returns
# the subckt's port list.
proc spice_renamed_subckt {cell path new file {extra ""}} {
    set f [open $path]; set text [read $f]; close $f
    if {![regsub -line -nocase "^(\\.subckt\\s+)${cell}(\\s)" $text "\\1${new}\\2" text]} { error "no .subckt $cell in $path" }
    if {$extra ne "" && ![regsub -line -nocase "^\\.ends(\\s+${cell})?\\s*$" $text "$extra\n.ends $new" text]} { error "no .ends in $path" }
    regsub -all -line -nocase "^\\.ends\\s+${cell}\\s*$" $text ".ends $new" text
    regexp -line -nocase "^\\.subckt\\s+\\S+\\s+(.*)$" $text -> ports
    set f [open $file w]; puts -nonewline $f $text; close $f
    return [string trim $ports]
}
