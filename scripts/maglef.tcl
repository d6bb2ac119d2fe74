# Magic batch: the abstract (maglef) view of a built cell, read back from its LEF.
# usage: magic ... scripts/maglef.tcl DIR CELL   -> DIR/maglef/CELL.mag
lassign [lrange $argv end-1 end] dir cell
if {[catch {
    file mkdir [file join $dir maglef]
    cd [file join $dir maglef]
    lef read ../$cell.lef
    load $cell -silent
    save $cell
} err]} { puts stderr "maglef: $::errorInfo"; exit 1 }
quit -noprompt
