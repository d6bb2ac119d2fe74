# Device and sizing study on the hand-written schematics: schematic
# variants with the model, W and L of each device chosen per role (study/roles.tcl), run in
# the project's toggle bench (bench/toggle.tcl: Q -> kit inv_1 -> D, four inv_1 loads,
# period 50 x FO4 of kit inv_1 at that VDD and corner) beside kit dfxtp_1 and dfrtp_1.
# Sourced by study/run.tcl and study/report.tcl.
source [file join [file dirname [info script]] .. bench toggle.tcl]
source [file join [file dirname [info script]] roles.tcl]

# The toggle decks run with the tight tolerances of the DC and FO4 decks: with the bench's
# loosened set (bench/common.tcl) the schematic variants passed and failed alternately down
# the sweep; marginal points stay sensitive with either set (study/tolerance.tcl).
namespace eval study { variable bench_tran_options $bench::tran_options }
set bench::tran_options $bench::options

namespace eval study {
    # short flavour names used in candidate specs
    variable flavour {
        n    nfet_01v8
        nlvt nfet_01v8_lvt
        p    pfet_01v8
        phvt pfet_01v8_hvt
        plvt pfet_01v8_lvt
    }
    # The specification's phase 2 corners.  tech/hamsff_tech.tcl's hamsff::corners is the
    # project's table; the study takes it when it holds these corners, else this list.
    variable phase2 {
        tt {tt 27} ss {ss 27} ff {ff 27} sf {sf 27} fs {fs 27}
        tt_m40 {tt -40} ss_m40 {ss -40} tt_125 {tt 125} ss_125 {ss 125}
    }
    # 25 mV grid from 0.6 V down to 0.1 V
    variable supplies {}
    for {set mv 600} {$mv >= 100} {incr mv -25} { lappend supplies [expr {$mv / 1000.0}] }
}

proc study::corners {} {
    variable phase2
    foreach c [dict keys $phase2] {
        if {![dict exists $::hamsff::corners $c]} { dict set ::hamsff::corners $c [dict get $phase2 $c] }
    }
    return [dict keys $phase2]
}

proc study::schematic {cell} { return [file join $::top cells $cell $cell.spice] }

# Device lines of a schematic: list of {inst d g s b model w l}.
proc study::devices {cell} {
    set devs {}
    foreach line [split [bench::readfile [schematic $cell]] \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)} $line -> i d g s b m w l]} {
            lappend devs [list $i $d $g $s $b $m $w $l]
        }
    }
    return $devs
}

# inst -> role, checked both ways against the schematic.
proc study::roles_of {cell} {
    variable roles
    set map {}
    dict for {role insts} [dict get $roles $cell] { foreach i $insts { dict set map $i $role } }
    set seen {}
    foreach dev [devices $cell] {
        set i [lindex $dev 0]
        if {![dict exists $map $i]} { error "study/roles.tcl: $cell device X$i has no role" }
        lappend seen $i
    }
    dict for {i r} $map { if {$i ni $seen} { error "study/roles.tcl: $cell has no device X$i" } }
    return $map
}

# A candidate: dict role -> {n {model w l} p {model w l}}, from a spec
#   {all {nlvt 0.52 0.15 p 0.84 0.15} keep {nlvt 0.42 0.5 p 0.42 0.5}}
# ("all" first, then per-role overrides).
proc study::candidate {spec} {
    variable flavour
    set c {}
    if {$spec eq "asis"} { return {} }
    foreach {what dev} $spec {
        lassign $dev nf nw nl pf pw pl
        set v [dict create n [list [dict get $flavour $nf] $nw $nl] p [list [dict get $flavour $pf] $pw $pl]]
        # "all" also sets the layout's role "default" (gate columns drawn without a role)
        set rs [expr {$what eq "all" ? [concat default $::hamsff::device_roles] : [list $what]}]
        foreach r $rs { dict set c $r $v }
    }
    return $c
}

# Writes the variant of cell under candidate cand as subckt <cell>__<tag> into file.
proc study::variant {cell cand tag file} {
    set map [roles_of $cell]
    set out {}
    foreach line [split [bench::readfile [schematic $cell]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            lappend out ".subckt ${cell}__$tag $pins"; continue
        }
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+w=} $line -> i d g s b m]} {
            # the empty candidate ("asis") keeps the schematic's own devices
            if {![dict size $cand]} { lappend out $line; continue }
            set side [string index $m 0]
            lassign [dict get $cand [dict get $map $i] $side] model w l
            lappend out "X$i $d $g $s $b sky130_fd_pr__$model w=$w l=$l"
            continue
        }
        if {[string match .ends* $line] || [string match .subckt* [string tolower $line]]} { lappend out $line }
    }
    bench::writefile $file "[join $out \n]\n"
}

# The extracted variant of CELL under candidate CAND (study::candidate): drawn by its own
# layout script with the candidate's devices (scripts/build_cell.tcl) into DIR, extracted
# with scripts/extract.tcl as every cell is, its resistors below 1 ohm merged as the benches
# do (bench::bench_netlist), and written as subckt <cell>__<tag> into FILE.  A variant is
# drawn again only when its candidate changed (DIR/devices.txt).
proc study::extracted_variant {cell cand tag dir file} {
    set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
    set stamp [file join $dir devices.txt]
    set rc [file join $dir ${cell}_rc.spice]
    set layout [file join $::top layout hamsff_layout.tcl]
    set script [file join $::top cells $cell $cell.tcl]
    set fresh [expr {[file exists $rc] && [file exists $stamp] && [bench::readfile $stamp] eq $cand
        && [file mtime $rc] >= max([file mtime $layout], [file mtime $script])}]
    if {!$fresh} {
        file delete -force $dir
        file mkdir $dir
        set log [file join $dir build.log]
        if {[catch {exec {*}$magic [file join $::top scripts build_cell.tcl] $cell $dir $cand >& $log}]
            || [catch {exec {*}$magic [file join $::top scripts extract.tcl] $dir $cell >>& $log}]
            || ![file exists $rc]} {
            error "variant $cell $tag: drawing or extraction failed (log: $log)"
        }
        bench::writefile $stamp $cand
    }
    # a name of its own under build/bench/netlists/, beside the bench's netlist of the cell
    set own [file join $dir ${cell}__${tag}_rc.spice]
    file copy -force $rc $own
    set text [bench::readfile [bench::bench_netlist $own]]
    set text [regsub -line -nocase "^\\.subckt\\s+$cell\\s" $text ".subckt ${cell}__$tag "]
    bench::writefile $file $text
}

# Rough area of a variant (um2): the drawn cell's width plus, per gate column (an n and a p
# device share one poly column; two rows), the length beyond 0.15 um of the longer of the
# two, plus a second gate and contact column for a device wider than one row's band
# (0.65 um n, 1.0 um p).  Only comparative.
proc study::area {cell cand} {
    set lef [file join $::top lef $cell.lef]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [bench::readfile $lef] -> w0 h
    set map [roles_of $cell]
    set extra {n 0.0 p 0.0}
    set fingers {n 0 p 0}
    foreach dev [devices $cell] {
        set i [lindex $dev 0]; set side [string index [lindex $dev 5] 0]
        if {[dict size $cand]} {
            lassign [dict get $cand [dict get $map $i] $side] model w l
        } else {
            lassign [lrange $dev 5 7] model w l
        }
        dict set extra $side [expr {[dict get $extra $side] + ($l - 0.15)}]
        set lim [expr {$side eq "n" ? 0.65 : 1.0}]
        if {$w > $lim + 1e-9} { dict set fingers $side [expr {[dict get $fingers $side] + 1}] }
    }
    set grow [expr {max([dict get $extra n], [dict get $extra p]) + 0.68 * max([dict get $fingers n], [dict get $fingers p])}]
    # two rows share the added width
    return [expr {($w0 + $grow / 2.0) * $h}]
}

# The cell's pins in order (from the schematic).
proc study::pins {cell} { return [bench::subckt_pins [schematic $cell] $cell] }
