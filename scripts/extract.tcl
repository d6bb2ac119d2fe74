# Magic batch: extract a cell.  Writes in DIR:
#   CELL_lvs.spice (devices only, for LVS), CELL_c.spice (C), CELL_rc.spice (R+C: extresist's
#   resistor network with the C-only extraction's capacitances, scripts/parasitics.tcl),
#   CELL_rc_raw.spice (extresist's own R+C netlist, kept for the coupling check)
# usage: magic ... scripts/extract.tcl DIR CELL                 a hamsff cell (DIR/CELL.mag)
#        magic ... scripts/extract.tcl DIR CELL GDS SPICE       a kit cell read from the kit's GDS,
#        extracted with the same commands; its pins are those of its .subckt in the kit's SPICE
#        netlist, and a pin the GDS labels without making it a port is made one
lassign [lrange $argv [lsearch -exact $argv [info script]]+1 end] dir cell gds spice
set pins {}
if {$gds ne ""} {
    set h [open $spice]; set text [read $h]; close $h
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> pins]} { puts stderr "extract: no .subckt $cell in $spice"; exit 1 }
}
source [file join [file dirname [file normalize [info script]]] parasitics.tcl]

# Magic's parasitic output is not repeatable run to run: the R and C statements come out
# in a different order and a few coupling values differ in the 5th-6th digit (summation
# order).  That moves characterised numbers in their last printed digit.  The netlists
# are therefore written in a canonical form: R and C values to 3 significant digits
# (0.1 %, far inside extraction accuracy), each statement's nodes in order, statements
# sorted and renumbered.
proc canonical {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out {}; set rc {}
    foreach line $lines {
        if {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)\s*$} $line -> kind a b v unit]} {
            set v [expr {$v == 0 ? "0" : [format %.3g $v]}]
            # two-terminal and symmetric: the node order carries no meaning
            lassign [lsort [list $a $b]] a b
            lappend rc [list $kind "$a $b $v$unit"]
        } elseif {[string match .ends* $line]} {
            foreach kind {R C} {
                set n 0
                foreach item [lsort -index 1 [lsearch -all -inline -index 0 $rc $kind]] {
                    lappend out "$kind$n [lindex $item 1]"; incr n
                }
            }
            set rc {}
            lappend out $line
        } else {
            lappend out $line
        }
    }
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}

if {[catch {
    cd $dir
    if {$gds ne ""} {
        gds readonly true
        gds read $gds
    }
    load $cell -silent
    select top cell
    if {$gds ne ""} {
        set ports {}
        for {set p [port first]} {$p >= 0} {set p [port $p next]} { lappend ports [port $p name] }
        foreach pin $pins {
            if {$pin in $ports} continue
            findlabel $pin
            port make
        }
        select top cell
    }
    extract path ext
    file mkdir ext
    extract all
    ext2spice lvs
    ext2spice -p ext -o ${cell}_lvs.spice
    # C only: coupling and ground capacitance, no resistance
    ext2spice cthresh 0
    ext2spice -p ext -o ${cell}_c.spice
    # R+C: extresist's resistor network (its capacitances are replaced by the C-only ones below)
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim -p ext -o ext/$cell.sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p ext -o ${cell}_rc_raw.spice
    # every pin asked for must be a port of the netlists
    set h [open ${cell}_lvs.spice]; set text [read $h]; close $h
    regexp -line "^\\.subckt $cell (.*)\$" $text -> subpins
    foreach pin $pins { if {$pin ni $subpins} { error "$cell: pin $pin is no port of the extracted netlist (ports: $subpins)" } }
    canonical ${cell}_c.spice
    canonical ${cell}_rc_raw.spice
    parasitics::rc_with_c_caps ${cell}_c.spice ${cell}_rc_raw.spice ${cell}_rc.spice
    canonical ${cell}_rc.spice
} err]} { puts stderr "extract: $::errorInfo"; exit 1 }
quit -noprompt
