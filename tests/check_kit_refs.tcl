# Kit references compare like with like: in the decks the benches write, every kit flip-flop
# (hamsff::kit_references) runs from a netlist extracted as the hamsff cells are, never from
# the kit's schematic netlist.  The decks are written by the benches' own procedures
# (bench::toggle_deck with bench::entries and bench::kit_entries, as bench/sweep.tcl and
# bench/mismatch.tcl call them) without simulating.  Per kit reference, the subcircuit the
# deck instantiates is looked up as ngspice does (the first .subckt of that name in the
# .include order) and must:
#   - not come from the kit's schematic netlist (caught by its path);
#   - hold wiring: capacitors and resistors;
#   - hold junction area: AS and AD above 0 on every device;
#   - be of the same netlist kind as the hamsff cells of the deck (their file suffix, _rc);
#   - be defined by one included file only (else the include order decides which runs).
# Planted, each must be caught and named: the kit's schematic entries (bench::kit_schematic_entries);
# a copy of the schematic subcircuit under another file name; an extracted netlist with its
# capacitors or its resistors removed, or with AS/AD at 0; the C-only kind of netlist; one
# reference of three planted while the other two pass; the kit's whole netlist included for one
# reference (it defines all three: named as the schematic for that one and as defined twice
# for the other two, whatever the include order, which follows the files' paths).
# usage: tclsh tests/check_kit_refs.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source bench/toggle.tcl
set cells [lsort $argv]
proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}

# The text of .subckt NAME in netlist FILE, from its .subckt line to its .ends ("" when
# absent; the first definition, as ngspice takes it).
proc subckt_text {file name} {
    set text \n[bench::readfile $file]
    set a [string first "\n.subckt $name " $text]
    set b [expr {$a < 0 ? -1 : [string first "\n.ends" $text [expr {$a + 1}]]}]
    if {$b < 0} { return "" }
    return [string range $text [expr {$a + 1}] [expr {$b + 5}]]
}
# The .subckt NAME as ngspice takes it from DECK: {file body} of its first definition in
# .include order ({} when none).
proc subckt_in_deck {deck name} {
    foreach line [split $deck \n] {
        if {![regexp -nocase {^\.include\s+(\S+)} $line -> f]} continue
        set body [subckt_text $f $name]
        if {$body ne ""} { return [list $f $body] }
    }
    return {}
}

# What is wrong with the kit references of DECK (hamsff files of the deck give the kind):
# a list of {reference why}, empty when all are extracted alike.
proc kit_faults {deck} {
    set faults {}
    set kinds [lsort -unique [lmap l [split $deck \n] {expr {[regexp {^\.include\s+\S*/hamsff__\S+?(_[a-z_]+)\.spice$} $l -> k] ? $k : [continue]}}]]
    foreach k $::hamsff::kit_references {
        if {![regexp -line "^XDUT_\\S+ .* $k\$" $deck]} { lappend faults [list $k "not instantiated in the deck"]; continue }
        set def [subckt_in_deck $deck $k]
        if {![llength $def]} { lappend faults [list $k "no .subckt $k in the deck's includes"]; continue }
        lassign $def f body
        set why {}
        # a name defined by two included files: which one runs hangs on the include order
        set defs [lmap l [split $deck \n] {expr {[regexp -nocase {^\.include\s+(\S+)} $l -> g] && [subckt_text $g $k] ne "" ? [file tail $g] : [continue]}}]
        if {[llength $defs] > 1} { lappend why "defined in [llength $defs] included files ([join $defs {, }]): the include order picks one" }
        if {[file normalize $f] eq [file normalize $bench::kit_spice]} { lappend why "runs the kit's schematic netlist $f" }
        set lines [split $body \n]
        set nc [llength [lsearch -all -regexp $lines {^[Cc]\S*\s}]]
        set nr [llength [lsearch -all -regexp $lines {^[Rr]\S*\s}]]
        set devs [lsearch -all -inline -regexp $lines {^[Xx]\S*\s.*sky130_fd_pr__}]
        set noarea [llength [lmap d $devs {expr {[regexp -nocase {\sas=([0-9.eE+-]+)} $d -> as] && [regexp -nocase {\sad=([0-9.eE+-]+)} $d -> ad] && $as > 0 && $ad > 0 ? [continue] : $d}}]]
        if {!$nc} { lappend why "no capacitors (no wiring) in [file tail $f]" }
        if {!$nr} { lappend why "no resistors in [file tail $f]" }
        if {![llength $devs]} { lappend why "no devices in [file tail $f]" } elseif {$noarea} { lappend why "$noarea of [llength $devs] devices without AS/AD (no junction area) in [file tail $f]" }
        regexp {(_[a-z_]+)\.spice$} [file tail $f] -> kind
        if {[llength $kinds] != 1 || ![info exists kind] || $kind ne [lindex $kinds 0]} {
            lappend why "netlist kind [expr {[info exists kind] ? $kind : "?"}] beside hamsff cells of kind [join $kinds ,]"
        }
        unset -nocomplain kind
        if {[llength $why]} { lappend faults [list $k [join $why "; "]] }
    }
    return $faults
}
proc describe {faults} { expr {[llength $faults] ? [join [lmap f $faults {join $f ": "}] " | "] : "every kit reference extracted alike"} }

# ---- the benches' decks --------------------------------------------------------------------
set point {{0.5 6.46e-05}}
if {[catch {
    lassign [bench::entries $cells] hamsff missing
    if {[llength $missing]} { error "no R+C netlist of [join $missing {, }]" }
    set kit [bench::kit_entries]
    lassign [bench::toggle_deck tt_027C [concat $hamsff $kit] $point] deck
} err]} {
    record kit_references_in_bench_deck 0 "could not write the deck: $err"
    return
}
set f [kit_faults $deck]
record kit_references_in_bench_deck [expr {![llength $f]}] [describe $f]
# the mismatch run's deck: the same entries with the mismatch section's models
lassign [bench::toggle_deck tt_mm [concat $hamsff $kit] [list [list 0.5 6.46e-05 1]] [list lib [bench::lib_line tt_027C] seed 1]] mdeck
set f [kit_faults $mdeck]
record kit_references_in_mismatch_deck [expr {![llength $f]}] [describe $f]

# ---- planted -------------------------------------------------------------------------------
set dir [file normalize build/tests/kit_refs]
file delete -force $dir
file mkdir $dir
# a deck whose kit entries are PLANTED (a list like bench::kit_entries)
proc planted {entries} {
    lassign [bench::toggle_deck tt_027C [concat $::hamsff $entries] $::point] d
    return [kit_faults $d]
}
proc caught {name faults want} {
    set named [lsort [lmap f $faults {lindex $f 0}]]
    record $name [expr {$named eq [lsort $want]}] "[describe $faults] (expected: [join $want {, }])"
}
caught planted_schematic_entries_caught [planted [bench::kit_schematic_entries]] $::hamsff::kit_references
# the schematic subcircuit copied under another name
set k0 [lindex $::hamsff::kit_references 0]
bench::writefile $dir/${k0}_rc.spice "[subckt_text $bench::kit_spice $k0]\n"
set ent [lreplace $kit 0 0 [list [lindex $kit 0 0] $k0 $dir/${k0}_rc.spice]]
caught planted_schematic_copy_caught [planted $ent] [list $k0]
# an extracted netlist stripped of its capacitors, of its resistors, of AS/AD
set src [lindex $kit 0 2]
foreach {tag filter} {no_caps {^[Cc]} no_res {^[Rr]}} {
    set lines [lmap l [split [bench::readfile $src] \n] {expr {[regexp $filter $l] ? [continue] : $l}}]
    file mkdir $dir/$tag
    bench::writefile $dir/$tag/${k0}_rc.spice [join $lines \n]
    caught planted_${tag}_caught [planted [lreplace $kit 0 0 [list [lindex $kit 0 0] $k0 $dir/$tag/${k0}_rc.spice]]] [list $k0]
}
file mkdir $dir/no_area
bench::writefile $dir/no_area/${k0}_rc.spice [regsub -all {(\s)(as|ad)=[0-9.eE+-]+} [bench::readfile $src] {\1\2=0}]
caught planted_no_junction_area_caught [planted [lreplace $kit 0 0 [list [lindex $kit 0 0] $k0 $dir/no_area/${k0}_rc.spice]]] [list $k0]
# the C-only kind beside R+C hamsff cells
set k1 [lindex $::hamsff::kit_references end]
set conly [bench::bench_netlist [file join [hamsff::kit_dir $k1] ${k1}_c.spice]]
caught planted_other_kind_caught [planted [lreplace $kit end end [list [lindex $kit end 0] $k1 $conly]]] [list $k1]
# one of three: only the middle reference from a copy of its schematic subcircuit
set km [lindex $::hamsff::kit_references 1]
file mkdir $dir/one
bench::writefile $dir/one/${km}_rc.spice "[subckt_text $bench::kit_spice $km]\n"
caught planted_one_of_set_named [planted [lreplace $kit 1 1 [list [lindex $kit 1 0] $km $dir/one/${km}_rc.spice]]] [list $km]
# the kit's whole netlist included for one reference: every reference is named
caught planted_kit_netlist_takes_all_caught [planted [lreplace $kit 1 1 [list [lindex $kit 1 0] $km $bench::kit_spice]]] $::hamsff::kit_references
