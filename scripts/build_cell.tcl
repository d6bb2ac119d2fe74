# Magic batch: build one hamsff cell from its layout script into build/cells/NAME/ (or OUTDIR).
# DEVICES, when given (the device study, study/study.tcl), replaces the cell's "devices" option
# (hamsff::devices_override), so the one layout script draws each candidate's widths.
# usage: magic -dnull -noconsole -rcfile <sky130A.magicrc> scripts/build_cell.tcl NAME ?OUTDIR? ?DEVICES?
set top [file normalize [file join [file dirname [info script]] ..]]
lassign [lrange $argv [lsearch -exact $argv [info script]]+1 end] name out devices
if {$out eq ""} { set out [file join $top build cells $name] }
if {[catch {
    file delete -force [file join $out $name.mag]
    source [file join $top layout hamsff_layout.tcl]
    set hamsff::devices_override $devices
    source [file join $top cells $name $name.tcl]
    hamsff::write_views $name $out
    cd $out
    lef write $name.lef
} err]} {
    puts stderr "build_cell $name: $::errorInfo"
    exit 1
}
quit -noprompt
