# Writes a candidate's devices into a hand-written schematic in place: model, W and L per
# device role (study/roles.tcl); instance names, nets, pin order and comment lines stay,
# except the device line of the header (the third comment line naming the devices), which
# is replaced by the lines given.
# usage: tclsh study/apply.tcl CELL SPEC HEADER-LINES
source [file join [file dirname [info script]] study.tcl]
lassign $argv cell spec header
set cand [study::candidate $spec]
set map [study::roles_of $cell]
set out {}
set done 0
foreach line [split [string trimright [bench::readfile [study::schematic $cell]] \n] \n] {
    if {!$done && [regexp {^\*.*(W=|w=).*(L=|l=)} $line]} {
        foreach h [split $header \n] { lappend out "* $h" }
        set done 1
        continue
    }
    if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+w=} $line -> i d g s b m]} {
        lassign [dict get $cand [dict get $map $i] [string index $m 0]] model w l
        lappend out "X$i $d $g $s $b sky130_fd_pr__$model w=$w l=$l"
        continue
    }
    lappend out $line
}
if {!$done} { error "$cell: no header line naming the devices" }
bench::writefile [study::schematic $cell] "[join $out \n]\n"
