# The toggle bench at one corner and supply on every kind of netlist, for the report's
# like-with-like table: every flip-flop (hamsff cells and kit references alike) from
#   rc      the netlist of the sweeps: extresist's resistor network with the C-only
#           extraction's capacitances (scripts/parasitics.tcl)
#   rc_raw  extresist's own R+C netlist, whose coupling between signal nets went to the substrate
#   c       the C-only extraction (no resistance)
# and the kit references from the kit's schematic netlist (no wiring, no junction area),
# labelled as such.  One session per kind, the same clock as the sweep (bench/fo4.tcl).
# usage (sourced): bench::netlist_kinds corner vdd dir -> dict kind -> tag -> result (bench::analyse)
namespace eval bench { variable kinds {rc rc_raw c} }

proc bench::kind_entries {kind} {
    lassign [entries] cells
    set list {}
    foreach e $cells {
        lassign $e tag sub
        set f [file join $::top build cells $sub ${sub}_$kind.spice]
        if {![file exists $f]} { error "no $kind netlist of $sub: $f" }
        lappend list [list $tag $sub [bench_netlist $f]]
    }
    foreach k $::hamsff::kit_references {
        set f [file join [hamsff::kit_dir $k] ${k}_$kind.spice]
        if {![file exists $f]} { error "no $kind netlist of kit reference $k: $f (make kit-references)" }
        lappend list [list [kit_tag $k] $k [bench_netlist $f]]
    }
    return $list
}

proc bench::netlist_kinds {corner vdd dir} {
    variable kinds
    lassign [fo4_table $corner [list $vdd] [file join $dir fo4]] fo
    set point [list $vdd [expr {$bench::per_fo4 * [lindex [dict get $fo $vdd] 0]}]]
    set out {}
    foreach kind [concat $kinds schematic] {
        set entries [expr {$kind eq "schematic" ? [kit_schematic_entries] : [kind_entries $kind]}]
        lassign [toggle_run $corner [file join $dir $kind] $entries [list $point]] res
        dict set out $kind [dict get $res $vdd]
    }
    return $out
}
