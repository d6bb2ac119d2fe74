# Magic batch: full DRC of one layout; writes REPORT with one line per rule and a total.
# usage: magic ... scripts/drc_magic.tcl DIR CELL REPORT
lassign [lrange $argv end-2 end] dir cell report
if {[catch {
    cd $dir
    load $cell -silent
    select top cell
    expand
    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    set total 0
    set f [open $report w]
    puts $f "# magic drc(full) cell $cell"
    foreach {msg boxes} [drc listall why] {
        puts $f "[llength $boxes]\t$msg"
        incr total [llength $boxes]
    }
    puts $f "total $total"
    close $f
} err]} { puts stderr "drc_magic: $::errorInfo"; exit 1 }
quit -noprompt
