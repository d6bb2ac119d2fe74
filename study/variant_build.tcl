# Magic batch: draw one hamsff cell with a device-study candidate's devices into OUTDIR
# (OUTDIR/CELL.mag), from the cell's own layout script: the candidate (role -> side ->
# {flavour W L}, study::candidate) replaces the cell's "devices" option.
# usage: magic -dnull -noconsole -rcfile <sky130A.magicrc> study/variant_build.tcl OUTDIR CELL DEVICES
lassign [lrange $argv [lsearch -exact $argv [info script]]+1 end] out name devices
set top [file normalize [file join [file dirname [info script]] ..]]
if {[catch {
    source [file join $top layout hamsff_layout.tcl]
    set hamsff::devices_override $devices
    source [file join $top cells $name $name.tcl]
    hamsff::write_views $name $out
} err]} {
    puts stderr "variant_build $name: $::errorInfo"
    exit 1
}
quit -noprompt
