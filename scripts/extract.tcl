# Magic batch: extract a cell.  Writes in DIR:
#   CELL_lvs.spice (devices only, for LVS), CELL_c.spice (C), CELL_rc.spice (R+C)
# usage: magic ... scripts/extract.tcl DIR CELL
lassign [lrange $argv end-1 end] dir cell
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
} err]} { puts stderr "extract: $::errorInfo"; exit 1 }
quit -noprompt
