# Magic batch: build one hamsff cell from its layout script into build/cells/NAME/.
# usage: magic -dnull -noconsole -rcfile <sky130A.magicrc> scripts/build_cell.tcl NAME
set name [lindex $argv end]
set top [file normalize [file join [file dirname [info script]] ..]]
if {[catch {
    file delete -force [file join $top build cells $name $name.mag]
    source [file join $top layout hamsff_layout.tcl]
    source [file join $top cells $name $name.tcl]
    set out [file join $top build cells $name]
    hamsff::write_views $name $out
    cd $out
    lef write $name.lef
} err]} {
    puts stderr "build_cell $name: $::errorInfo"
    exit 1
}
quit -noprompt
