# Magic batch: extract a cell.  Writes in DIR:
#   CELL_lvs.spice (devices only, for LVS), CELL_c.spice (C), CELL_rc.spice (R+C)
# usage: magic ... scripts/extract.tcl DIR CELL
lassign [lrange $argv end-1 end] dir cell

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
    load $cell -silent
    select top cell
    extract path ext
    file mkdir ext
    extract all
    ext2spice lvs
    ext2spice -p ext -o ${cell}_lvs.spice
    # C only: coupling and ground capacitance, no resistance
    ext2spice cthresh 0
    ext2spice -p ext -o ${cell}_c.spice
    # R+C: extresist over the full extraction, coupling and ground caps kept
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim -p ext -o ext/$cell.sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p ext -o ${cell}_rc.spice
    canonical ${cell}_c.spice
    canonical ${cell}_rc.spice
} err]} { puts stderr "extract: $::errorInfo"; exit 1 }
quit -noprompt
