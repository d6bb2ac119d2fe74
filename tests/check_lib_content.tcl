# Liberty by content (char/content.tcl, lib/manifest.txt).  usage: tclsh tests/check_lib_content.tcl CELL...
# After `make liberty-check` (make test), which re-characterises the fixed selection of pairs.
# One line per check: PASS|FAIL name detail.
#   liberty_fresh_<cell>_<corner>  the inputs lib/manifest.txt records for the committed entry are
#                                  today's (else it is stale: run make liberty; names what changed)
#   liberty_entry_<cell>_<corner>  the committed entry's text has its recorded digest (else it was
#                                  edited by hand)
#   liberty_regen_<cell>_<corner>  each pair of the selection, characterised in full now, equals its
#                                  committed entry byte for byte, and its figures the recorded ones
#   liberty_file_<corner>          the file written again from its committed entries equals the
#                                  committed file (header, cell order, left-out cells)
#   liberty_manifest_pairs         lib/manifest.txt holds exactly the pairs the corners hold
# Planted, each caught by name: one number of one entry edited; an entry of a selected pair edited
# together with its recorded digest; one option of the characteriser's deck changed (every entry
# stale).  (A device 5 nm wider in layout and schematic: tests/check_sizes.tcl.)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source char/corners.tcl
source scripts/stated_supply.tcl
source char/content.tcl
set cells [lsort $argv]
set corners [dict keys $::hamsff::liberty_corners]
proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
set W [file normalize build/tests/libcontent]
file delete -force $W
file mkdir $W

# ---- the verdicts, as procedures over a library folder and a manifest (the planted copies
# ---- go through the same ones).  Each returns {name ok detail} triples.
proc lib_text {libdir corner} {
    set f $libdir/hamsff__$corner.lib
    return [expr {[file exists $f] ? [slurp $f] : ""}]
}
proc entry_verdicts {libdir manifest} {
    set out {}
    dict for {k r} $manifest {
        lassign $k corner c
        set n liberty_entry_${c}_$corner
        set t [lib_text $libdir $corner]
        if {[dict get $r status] eq "fail"} {
            set ok [expr {[digest::sha_text [libcontent::fail_text $r]] eq [dict get $r entry] && [libcontent::entry_of $t $c] eq ""}]
            lappend out [list $n $ok [expr {$ok ? "left out (does not work here), as recorded" : "the recorded failure or the file's text differs from what was recorded"}]]
            continue
        }
        set e [libcontent::entry_of $t $c]
        if {$e eq ""} { lappend out [list $n 0 "no cell group $c in $libdir/hamsff__$corner.lib"]; continue }
        set d [digest::sha_text $e]
        lappend out [list $n [expr {$d eq [dict get $r entry]}] [expr {$d eq [dict get $r entry] ? "text has its recorded digest" : "edited by hand: the text's digest [string range $d 0 15] is not the recorded [string range [dict get $r entry] 0 15]"}]]
    }
    return $out
}
# The first line where two texts differ.
proc first_diff {a b} {
    set la [split $a \n]; set lb [split $b \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { return "line [expr {$i + 1}]: committed '[string trim [lindex $la $i]]', characterised '[string trim [lindex $lb $i]]'" }
    }
    return ""
}
# SELECTION: {cell corner} pairs; their fresh results in BUILD/<corner>/<cell>/.
proc regen_verdicts {libdir manifest selection build} {
    set out {}
    foreach p $selection {
        lassign $p c corner
        set n liberty_regen_${c}_$corner
        set dir $build/$corner/$c
        if {![file exists $dir/origin] || [string trim [slurp $dir/origin]] ne "simulated"} { lappend out [list $n 0 "not characterised by make liberty-check ($dir)"]; continue }
        if {![dict exists $manifest [list $corner $c]]} { lappend out [list $n 0 "no record in lib/manifest.txt"]; continue }
        set r [dict get $manifest [list $corner $c]]
        if {[file exists $dir/$c.fail]} {
            set ok [expr {[dict get $r status] eq "fail" && [slurp $dir/$c.fail] eq [libcontent::fail_text $r]}]
            lappend out [list $n $ok [expr {$ok ? "does not work here, as committed" : "characterised: does not work here ([lindex [split [slurp $dir/$c.fail] \n] 0]); committed: [dict get $r status]"}]]
            continue
        }
        set new [slurp $dir/$c.frag]
        set old [libcontent::entry_of [lib_text $libdir $corner] $c]
        if {$new ne $old} { lappend out [list $n 0 "differs from the committed entry at [first_diff $old $new]"]; continue }
        set fig [dict remove [slurp $dir/$c.data] {*}$::libcontent::run_fields]
        set bad [lmap {k v} [dict get $r figures] {expr {[dict exists $fig $k] && [dict get $fig $k] eq $v ? [continue] : "$k $v -> [expr {[dict exists $fig $k] ? [dict get $fig $k] : "none"}]"}}]
        lappend out [list $n [expr {![llength $bad]}] [expr {[llength $bad] ? "entry identical, figures differ: [join $bad {; }]" : "[llength [split $new \n]] lines identical to the committed entry, figures as recorded"}]]
    }
    return $out
}
# Every file written again (char/write_lib.tcl) from its committed entries and recorded figures.
proc file_verdicts {libdir manifest holds work} {
    set out {}
    dict for {corner cs} $holds {
        set n liberty_file_$corner
        set t [lib_text $libdir $corner]
        if {$t eq ""} { lappend out [list $n 0 "no $libdir/hamsff__$corner.lib"]; continue }
        set why {}
        foreach c $cs {
            if {![dict exists $manifest [list $corner $c]]} { lappend why "$c: no record"; continue }
            set w [libcontent::write_result $work/$corner/$c $c [dict get $manifest [list $corner $c]] $t]
            if {$w ne ""} { lappend why "$c: $w" }
        }
        if {[llength $why]} { lappend out [list $n 0 "cannot write it again: [join $why {; }]"]; continue }
        if {[catch {exec tclsh char/write_lib.tcl $corner $work/$corner $work/hamsff__$corner.lib build/char/index/$corner.tcl {*}$cs} err]} {
            lappend out [list $n 0 "write_lib: $err"]; continue
        }
        set d [first_diff $t [slurp $work/hamsff__$corner.lib]]
        lappend out [list $n [expr {$d eq ""}] [expr {$d eq "" ? "written again from its [llength $cs] recorded pairs: identical" : "not what its entries and index give: $d"}]]
    }
    return $out
}
# The verdicts of one kind as a dict name -> {ok detail}.
proc as_dict {verdicts} {
    set d [dict create]
    foreach v $verdicts { dict set d [lindex $v 0] [lrange $v 1 2] }
    return $d
}
# A planted fault is caught when its one pair fails and every other pair passes.
proc caught_alone {verdicts name} {
    set d [as_dict $verdicts]
    if {![dict exists $d $name]} { return [list 0 "no verdict $name"] }
    set others [lmap {n v} $d {expr {$n ne $name && ![lindex $v 0] ? $n : [continue]}}]
    return [list [expr {![lindex [dict get $d $name] 0] && ![llength $others]}] \
        "$name: [lindex [dict get $d $name] 1][expr {[llength $others] ? "; others failing too: $others" : ""}]"]
}

# ---- the real library --------------------------------------------------------------------
set holds [libcontent::holds $cells]
set inputs [dict create]
set why ""
if {[catch {
    dict for {corner cs} $holds { foreach c $cs { dict set inputs [list $corner $c] [libcontent::inputs $c $corner] } }
} err]} { set why $err }
if {$why ne ""} { record liberty_inputs 0 "cannot take the inputs' digests (make views, make liberty-check): $why"; exit 1 }
set manifest [libcontent::manifest_read lib/manifest.txt]
set cost [dict create]
foreach c $cells { dict set cost $c [libcontent::device_count $c] }
set selection [libcontent::selection $cells $corners $holds $cost]
puts "selection (re-characterised in full; every cell and corner at least once): [join [lmap p $selection {join $p @}] {, }]"
set missing [lmap k [dict keys $inputs] {expr {[dict exists $manifest $k] ? [continue] : [join $k /]}}]
set extra [lmap k [dict keys $manifest] {expr {[dict exists $inputs $k] ? [continue] : [join $k /]}}]
record liberty_manifest_pairs [expr {![llength $missing] && ![llength $extra]}] \
    "[dict size $manifest] records for [dict size $inputs] pairs[expr {[llength $missing] ? "; not recorded: $missing" : ""}][expr {[llength $extra] ? "; recorded but not held: $extra" : ""}]"
set fresh [libcontent::fresh_verdicts $manifest $inputs]
set entries [entry_verdicts lib $manifest]
set regen [regen_verdicts lib $manifest $selection build/char]
foreach v [concat $fresh $entries $regen [file_verdicts lib $manifest $holds $W/files]] { record {*}$v }

# ---- planted ------------------------------------------------------------------------------
# one number of one committed entry edited (the first ok pair of the manifest, its first table value)
set victim [lindex [lmap {k r} $manifest {expr {[dict get $r status] eq "ok" ? $k : [continue]}}] 0]
lassign $victim vcorner vcell
proc edit_first_value {libtext cell} {
    set e [libcontent::entry_of $libtext $cell]
    set a [string first $e $libtext]
    if {![regexp -indices {values\("([-0-9.eE+]+)} $e -> m]} { error "no values in $cell" }
    lassign $m i j
    set v [string range $e $i $j]
    # 1 % off, in the file's own four digits
    set nv [format %.4g [expr {$v == 0 ? 1e-4 : $v * 1.01}]]
    set e2 [string replace $e $i $j $nv]
    return [list [string replace $libtext $a [expr {$a + [string length $e] - 1}] $e2] $v $nv]
}
set pd $W/planted_number
file mkdir $pd
foreach f [glob lib/hamsff__*.lib] { file copy $f $pd }
lassign [edit_first_value [lib_text lib $vcorner] $vcell] t v nv
spit $pd/hamsff__$vcorner.lib $t
lassign [caught_alone [entry_verdicts $pd $manifest] liberty_entry_${vcell}_$vcorner] ok d
record liberty_content_fault_number_edited_caught $ok "first table value of $vcell at $vcorner $v -> $nv in a copy: $d"

# an entry of a selected pair edited together with its recorded digest
set spair [lindex [lmap p $selection {expr {[dict exists $manifest [list [lindex $p 1] [lindex $p 0]]] && [dict get $manifest [list [lindex $p 1] [lindex $p 0]] status] eq "ok" ? $p : [continue]}}] 0]
lassign $spair scell scorner
set pd $W/planted_digest
file mkdir $pd
foreach f [glob lib/hamsff__*.lib] { file copy $f $pd }
lassign [edit_first_value [lib_text lib $scorner] $scell] t v nv
spit $pd/hamsff__$scorner.lib $t
set m2 $manifest
dict set m2 [list $scorner $scell] entry [digest::sha_text [libcontent::entry_of $t $scell]]
set ev [as_dict [entry_verdicts $pd $m2]]
lassign [caught_alone [regen_verdicts $pd $m2 $selection build/char] liberty_regen_${scell}_$scorner] ok d
set eok [expr {[dict exists $ev liberty_entry_${scell}_$scorner] && [lindex [dict get $ev liberty_entry_${scell}_$scorner] 0]}]
record liberty_content_fault_edited_with_digest_caught [expr {$ok && $eok}] \
    "$scell at $scorner (in the selection) $v -> $nv, its digest recorded anew: entry check [expr {$eok ? "passes (as it must)" : "FAILS"}]; $d"

# one option of the characteriser's deck changed: every entry stale
set cc $W/planted_option/char.tcl
file mkdir [file dirname $cc]
set ct [slurp char/char.tcl]
set n [regsub {reltol=1e-4} $ct {reltol=2e-4} ct]
spit $cc $ct
set stale 0; set all 0; set names {}
if {$n == 1} {
    dict for {k in} $inputs {
        lassign $k corner c
        set p [libcontent::inputs $c $corner [dict create replace [dict create char/char.tcl $cc]]]
        incr all
        set v [lindex [libcontent::fresh_verdicts $manifest [dict create $k $p]] 0]
        if {![lindex $v 1] && [string match "*characteriser changed*" [lindex $v 2]]} { incr stale } else { lappend names [lindex $v 0] }
    }
}
record liberty_content_fault_deck_option_caught [expr {$n == 1 && $all > 0 && $stale == $all}] \
    "char.tcl's deck reltol=1e-4 -> 2e-4 in a copy ([expr {$n == 1 ? "planted" : "NOT planted: no such option"}]): $stale of $all entries stale[expr {[llength $names] ? "; not stale: [lrange $names 0 4]" : ""}]"
