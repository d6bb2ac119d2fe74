# Liberty by content.  lib/manifest.txt records, per committed cell/corner entry of
# lib/hamsff__<corner>.lib, the digest of what it was made from (the cell's R+C netlist as
# `make views` extracts it, its description, the characteriser's sources, the corner's
# definition and measured index, the ngspice version) and the digest of the entry's own
# text, with the key figures the reports read.  char/run_all.tcl re-characterises exactly
# the pairs whose inputs changed (by digest, never by file time); tests/check_lib_content.tcl
# fails on a stale or hand-edited entry and re-characterises a fixed selection of pairs.
#
#   libcontent::inputs CELL CORNER ?OPTIONS?    {inputs DIGEST parts {PART DIGEST ...}}
#   libcontent::entry_of LIBTEXT CELL           the cell group's text as char.tcl wrote it
#   libcontent::manifest_read FILE              dict "corner cell" -> record
#   libcontent::manifest_write FILE RECORDS
#   libcontent::selection CELLS CORNERS HOLDS   the pairs make test re-characterises
# Sourced by tclsh after tech/hamsff_tech.tcl and scripts/stated_supply.tcl; the digests
# themselves are scripts/digest.tcl's.
source [file join [file dirname [info script]] .. scripts digest.tcl]
namespace eval libcontent {
    # An entry depends on these sources of the characteriser (a change to one makes every
    # entry stale): the deck and measurement, the settings, the cell-description reader.
    variable defaults [dict create \
        root . \
        sources {char/char.tcl char/corners.tcl cells/cells.tcl} \
        replace {} \
        index_dir build/char/index \
        netlist ""]
    # the record fields of .data that change from run to run (not content)
    variable run_fields {cpu_seconds wall_seconds}
}

# What the entry of CELL at CORNER is made from.  OPTIONS (over `defaults`): root (the
# tree), sources (characteriser files), replace (source -> the file read in its place),
# index_dir, netlist (default the cell's R+C netlist).
proc libcontent::inputs {cell corner {options {}}} {
    variable defaults
    set o [dict merge $defaults $options]
    set root [dict get $o root]
    set netlist [dict get $o netlist]
    if {$netlist eq ""} { set netlist $root/build/cells/$cell/${cell}_rc.spice }
    if {![dict exists $::hamsff::liberty_corners $corner]} { error "libcontent: $corner is not a Liberty corner" }
    # each part by the first 16 hex digits of its SHA-256 (they name what changed)
    set parts [dict create]
    foreach {k d} [list \
        netlist [digest::sha_file $netlist] \
        definition [digest::sha_file $root/cells/$cell/$cell.definition.tcl] \
        characteriser [digest::sha_text [join [lmap f [dict get $o sources] {
            list $f [digest::sha_file [expr {[dict exists $o replace $f] ? [dict get $o replace $f] : "$root/$f"}]]}] \n]] \
        corner [digest::sha_text [list $corner [dict get $::hamsff::liberty_corners $corner]]] \
        index [digest::sha_file [dict get $o index_dir]/$corner.tcl] \
        ngspice [digest::sha_text [digest::ngspice_version]]] { dict set parts $k [string range $d 0 15] }
    return [dict create inputs [digest::sha_text $parts] parts $parts]
}
# The parts in which two input records differ.
proc libcontent::changed_parts {a b} {
    set out {}
    dict for {k v} [dict get $a parts] {
        if {![dict exists $b parts $k] || [dict get $b parts $k] ne $v} { lappend out $k }
    }
    return $out
}

# Is each committed entry fresh?  INPUTS: dict {corner cell} -> today's inputs; MANIFEST as
# manifest_read gives it.  Returns {name ok detail} triples, one per pair of INPUTS.
proc libcontent::fresh_verdicts {manifest inputs} {
    set out {}
    dict for {k in} $inputs {
        lassign $k corner c
        set n liberty_fresh_${c}_$corner
        if {![dict exists $manifest $k]} { lappend out [list $n 0 "no record in lib/manifest.txt: not characterised (run make liberty)"]; continue }
        set r [dict get $manifest $k]
        if {[dict get $r inputs] eq [dict get $in inputs]} {
            lappend out [list $n 1 "inputs [string range [dict get $in inputs] 0 15] as recorded"]
        } else {
            lappend out [list $n 0 "stale entry ([join [changed_parts $in $r] {, }] changed since it was characterised): run make liberty"]
        }
    }
    return $out
}
# The cell group of CELL in a Liberty text, exactly as char.tcl wrote it (write_lib.tcl joins
# the groups one after another, then closes the library): "" when the file has no such cell.
proc libcontent::entry_of {libtext cell} {
    set a [string first "\n    cell (\"$cell\") \{\n" $libtext]
    if {$a < 0} { return "" }
    incr a
    set b [string first "\n    cell (\"" $libtext $a]
    if {$b < 0} { set b [string last "\n\}\n" $libtext] }
    return [string range $libtext $a $b]
}
# The cells of a Liberty text, in order.
proc libcontent::cells_of {libtext} {
    return [lmap {- c} [regexp -all -inline -line {^    cell \("([^"]+)"\) \{$} $libtext] {set c}]
}

# The manifest: one record per line, a Tcl dict
#   corner C cell X status ok|fail inputs DIGEST parts {...} entry DIGEST figures {...}|fail {LINES}
proc libcontent::manifest_read {file} {
    set m [dict create]
    if {![file exists $file]} { return $m }
    set h [open $file]
    foreach line [split [read $h] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        if {[catch {dict get $line corner} corner] || [catch {dict get $line cell} cell]} { close $h; error "libcontent: $file: not a record: [string range $line 0 80]" }
        dict set m [list $corner $cell] $line
    }
    close $h
    return $m
}
proc libcontent::manifest_write {file records} {
    set h [open $file w]
    puts $h "# Liberty by content (char/content.tcl): per cell and corner, the digest of what the entry in"
    puts $h "# lib/hamsff__<corner>.lib was made from, the digest of the entry's text and its key figures."
    puts $h "# Written by make (char/run_all.tcl); checked by make test (tests/check_lib_content.tcl)."
    foreach k [lsort [dict keys $records]] { puts $h [dict get $records $k] }
    close $h
}
# The text of a recorded failure (char.tcl's CELL.fail).
proc libcontent::fail_text {r} { return [join [dict get $r fail] \n] }
# A record from a characterisation result (ENTRY: the .frag text, or "" with FAILTEXT).
proc libcontent::record {corner cell inputs entry data {failtext ""}} {
    variable run_fields
    set r [dict create corner $corner cell $cell status [expr {$failtext eq "" ? "ok" : "fail"}] \
        inputs [dict get $inputs inputs] parts [dict get $inputs parts]]
    if {$failtext eq ""} {
        dict set r entry [digest::sha_text $entry]
        dict set r figures [dict remove $data {*}$run_fields]
    } else {
        dict set r entry [digest::sha_text $failtext]
        # as its lines: a record is one line of the manifest
        dict set r fail [split $failtext \n]
    }
    return $r
}

# The cells each corner's file holds: all, or under the corner's rule "stated" those whose
# stated lowest supply (reports/stated_supply.csv, scripts/stated_supply.tcl) is at or
# below the corner's VDD.  Returns a dict corner -> cells.
proc libcontent::holds {cells} {
    set out [dict create]
    dict for {corner def} $::hamsff::liberty_corners {
        lassign $def section tempc vdd rule
        dict set out $corner [expr {$rule ne "stated" ? $cells :
            [lmap c $cells {set s [stated::supply $c]; expr {$s ne "" && $s <= $vdd + 1e-9 ? $c : [continue]}}]}]
    }
    return $out
}

# Write a committed record as a characterisation result into DIR (CELL.frag and CELL.data
# from the entry in LIBTEXT and the recorded figures, or CELL.fail).  Returns "" when done,
# else why not: the entry is missing or its text no longer has its recorded digest.
proc libcontent::write_result {dir cell r libtext} {
    if {[dict get $r status] eq "fail"} {
        if {[digest::sha_text [fail_text $r]] ne [dict get $r entry]} { return "fail text edited" }
        set files [list $cell.fail [fail_text $r]]
    } else {
        set e [entry_of $libtext $cell]
        if {$e eq ""} { return "no entry in the file" }
        if {[digest::sha_text $e] ne [dict get $r entry]} { return "entry edited" }
        set files [list $cell.frag $e $cell.data [dict get $r figures]]
    }
    file delete -force $dir
    file mkdir $dir
    foreach {f t} $files { set h [open $dir/$f w]; puts -nonewline $h $t; close $h }
    return ""
}

# The pairs make test re-characterises in full: a fixed function of the cell and corner
# lists, every cell and every corner at least once.  HOLDS is a dict corner -> cells that
# corner's file holds; COST a dict cell -> a number (the cell's device count).
#   1. cells from the costliest, corners from the highest supply (the cheapest runs; ties
#      in list order): each cell takes the first corner that holds it and is not taken yet
#      (all taken: the first that holds it);
#   2. every corner not taken takes the cheapest cell it holds (ties by name).
proc libcontent::selection {cells corners holds cost} {
    # lsort is stable: ties keep list order
    set by_supply [lmap x [lsort -real -decreasing -index 0 [lmap k $corners {list [lindex [dict get $::hamsff::liberty_corners $k] 2] $k}]] {lindex $x 1}]
    set by_cost [lmap x [lsort -integer -decreasing -index 0 [lmap c [lsort $cells] {list [dict get $cost $c] $c}]] {lindex $x 1}]
    set taken [dict create]
    set pairs {}
    foreach c $by_cost {
        set at ""
        foreach k $by_supply { if {$c in [dict get $holds $k] && ![dict exists $taken $k]} { set at $k; break } }
        if {$at eq ""} { foreach k $by_supply { if {$c in [dict get $holds $k]} { set at $k; break } } }
        if {$at eq ""} continue
        dict set taken $at 1
        lappend pairs [list $c $at]
    }
    foreach k $corners {
        set held [dict get $holds $k]
        if {[dict exists $taken $k] || ![llength $held]} continue
        lappend pairs [list [lindex [lsort -integer -index 0 [lmap c [lsort $held] {list [dict get $cost $c] $c}]] 0 1] $k]
    }
    # in corner order, then by cell
    return [lmap x [lsort -integer -index 0 [lmap p [lsort -index 0 $pairs] {list [lsearch $corners [lindex $p 1]] $p}]] {lindex $x 1}]
}
# A cell's device count (its schematic's X lines): the selection's cost of a cell.
proc libcontent::device_count {cell {root .}} {
    set h [open $root/cells/$cell/$cell.spice]; set t [read $h]; close $h
    return [regexp -all -line {^X} $t]
}
