# The DRC gates at their limits: every rule of tests/cases/drc_limits.tcl drawn one
# manufacturing grid step past it (must fail, on that rule) and exactly at it (must pass),
# each in one cell of a copy of a cell's abutment array whose other cells are the cell as
# built (scripts/plant_drc_limits.tcl), judged by both engines: Magic drc(full) as
# scripts/drc_magic.tcl runs it (in the one Magic session that draws every case) and the kit
# KLayout deck as scripts/klayout_drc.sh runs it (one session over every case array).
# A verdict per case, side and engine, named "drc_limit LAYER KIND RULE SIDE ENGINE",
# with the rule names the engine gave and where.  An engine that has no such rule says so
# (not a failure); a past case that neither engine catches fails; a case that cannot be
# drawn or checked fails under its own name.
# usage: tclsh tests/check_layout_limits.tcl CELL...   (repo root, after make views; no CELL:
# every built cell)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source tests/cases/drc_limits.tcl
set cells [lsort $argv]
if {![llength $cells]} { set cells [lsort [lmap d [glob -nocomplain -type d build/cells/hamsff__*] {file tail $d}]] }
set out [file normalize build/tests/layout_limits]
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc run {args} { set rc [catch {exec {*}$args 2>@1} o]; return [list $rc $o] }
proc short {t} { return [string range [string trim $t] end-300 end] }
proc case_name {c side engine} {
    return "drc_limit [dict get $c layer] [dict get $c kind] $::hamsff::rule_drm([dict get $c key]) $side $engine"
}
# the value a side draws (um, or um2 for an area rule)
proc side_value {c side} {
    set v $::hamsff::rule([dict get $c key])
    if {$side eq "at"} { return $v }
    if {[dict get $c kind] eq "area"} { return "[format %g $v] less one grid step of a side" }
    return [format %g [expr {$v - $::hamsff::mfg_grid}]]
}

# ---- the two sessions ------------------------------------------------------------------
file delete -force $out
file mkdir $out
set why_magic ""
lassign [run {*}$magic scripts/plant_drc_limits.tcl $out {*}$cells] rc mout
set report $out/limits_magic.txt
set mtext [expr {[file exists $report] ? [slurp $report] : ""}]
if {$rc || ![regexp -line {^end$} $mtext]} {
    set why_magic "the Magic session failed (exit $rc): [short [expr {[regexp -line {^plant_drc_limits: .*$} $mout m] ? $m : $mout}]]"
} elseif {[regexp -line {^Cell \S+ couldn't be read$} $mout m]} {
    # an array would hold an empty cell where the cell belongs
    set why_magic "the Magic session read no layout for a cell: $m"
}
set why_klayout ""
set lyrdb $out/limits.lyrdb
if {$why_magic ne ""} {
    set why_klayout "no layout: $why_magic"
} else {
    lassign [run bash scripts/klayout_drc.sh $out/hamsff_drc_limits.gds hamsff_drc_limits $lyrdb \
        scripts/klayout_raw_shapes.py source=$out/hamsff_drc_limits_magic.gds shapes=$report] rc kout
    if {$rc} { set why_klayout "the KLayout session failed: [short $kout]" }
}

# ---- what each engine found, by case ----------------------------------------------------
# placed: "ID SIDE" -> {cell copy array {x1 y1 x2 y2}}; noroom: "ID SIDE" -> why
set placed [dict create]; set noroom [dict create]
# errors: "ID SIDE ENGINE" -> {{rule {x1 y1 x2 y2} where} ...}, where "in" (the planted cell)
# or "out" (another cell of the array)
set errors [dict create]
set by_cell [dict create]
foreach line [split $mtext \n] {
    if {[catch {lindex $line 0} kind]} continue
    switch -- $kind {
        case {
            lassign $line - id side cell copy arr box
            dict set placed "$id $side" [list $cell $copy $arr $box]
            dict set by_cell $copy [list $id $side copy]
            dict set by_cell $arr [list $id $side array]
        }
        noroom { lassign $line - id side why; dict set noroom "$id $side" $why }
    }
}
proc inside {box cellbox} {
    lassign $box x1 y1 x2 y2; lassign $cellbox a b c d
    set e 1e-6
    return [expr {$x1 <= $c + $e && $x2 >= $a - $e && $y1 <= $d + $e && $y2 >= $b - $e}]
}
foreach line [split $mtext \n] {
    if {[catch {lindex $line 0} kind] || $kind ne "magic"} continue
    lassign $line - id side rule n boxes
    set cellbox [lindex [dict get $placed "$id $side"] 3]
    foreach b $boxes {
        dict lappend errors "$id $side magic" [list $rule $b [expr {[inside $b $cellbox] ? "in" : "out"}]]
    }
}
# KLayout: items in a case's copy are in the planted cell; items in its array are placed by
# their coordinates; items anywhere else belong to no case
set stray {}
if {$why_klayout eq "" && [file exists $lyrdb]} {
    foreach item [regexp -all -inline {<item>.*?</item>} [slurp $lyrdb]] {
        regexp {<category>'?([^<']+)'?</category>} $item -> rule
        regexp {<cell>([^<]*)</cell>} $item -> cell
        set cell [regsub {\$.*$} $cell ""]
        set xs {}; set ys {}
        foreach {- x y} [regexp -all -inline {(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)} $item] { lappend xs $x; lappend ys $y }
        set box [expr {[llength $xs] ? [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] : {0 0 0 0}}]
        if {![dict exists $by_cell $cell]} { lappend stray "$rule in $cell at [join $box { }]"; continue }
        lassign [dict get $by_cell $cell] id side what
        set where [expr {$what eq "copy" || [inside $box [lindex [dict get $placed "$id $side"] 3]] ? "in" : "out"}]
        if {$what eq "copy"} {
            # the copy's frame: put the box where the copy sits in its array
            lassign [lindex [dict get $placed "$id $side"] 3] px py
            lassign $box x1 y1 x2 y2
            set box [list [expr {$x1 + $px}] [expr {$y1 + $py}] [expr {$x2 + $px}] [expr {$y2 + $py}]]
        }
        dict lappend errors "$id $side klayout" [list $rule [lmap v $box {format %.3f $v}] $where]
    }
}

# ---- verdicts ---------------------------------------------------------------------------------
# rule -> count, with the first place, of a list of errors
proc summary {errs} {
    set counts [dict create]; set first [dict create]
    foreach e $errs {
        lassign $e rule box
        dict incr counts $rule
        if {![dict exists $first $rule]} { dict set first $rule $box }
    }
    return [join [lmap {r n} $counts {format "%s x%d at (%s)" $r $n [join [lrange [dict get $first $r] 0 1] ,]}] "; "]
}
# The verdict of one case side by one engine on its errors ERRS: {ok detail}.  WANT is the
# rule name the engine gives ("-": it has no such rule).  Past the limit: errors of that rule
# only, in the planted cell, none elsewhere in the array (none at all for "-"); at the
# limit: no error at all.
proc judge {want side errs where} {
    set found [expr {[llength $errs] ? [summary $errs] : "no error"}]
    if {$side eq "at"} { return [list [expr {![llength $errs]}] "$where: $found"] }
    # an engine said to have no such rule must find nothing (else the case table is stale)
    if {$want eq "-"} { return [list [expr {![llength $errs]}] "$where: $found[expr {[llength $errs] ? "; the engine has such a check after all: name it in tests/cases/drc_limits.tcl" : ""}]"] }
    set in [lmap e $errs {expr {[lindex $e 2] eq "in" ? $e : [continue]}}]
    set outside [lmap e $errs {expr {[lindex $e 2] eq "out" ? $e : [continue]}}]
    set rules [lsort -unique [lmap e $errs {lindex $e 0}]]
    set note [expr {[llength $outside] ? "; NOT in the planted cell: [summary $outside]" : ""}]
    if {[llength $errs] && $rules ne [list $want]} { append note "; wanted $want only" }
    return [list [expr {[llength $in] && $rules eq [list $want] && ![llength $outside]}] "$where: $found$note"]
}
proc errors_of {id side engine} {
    return [expr {[dict exists $::errors "$id $side $engine"] ? [dict get $::errors "$id $side $engine"] : {}}]
}
set unchecked [dict create magic {} klayout {}]
set caught_by_none {}
foreach c $drc_limit_cases {
    set id [dict get $c key]
    set drm $::hamsff::rule_drm($id)
    foreach side {past at} {
        set caught 0
        foreach engine {magic klayout} {
            set name [case_name $c $side $engine]
            set want [dict get $c $engine]
            set why [expr {$engine eq "magic" ? $why_magic : $why_klayout}]
            if {[dict exists $noroom "$id $side"]} { record $name 0 "could not run: [dict get $noroom "$id $side"]"; continue }
            if {![dict exists $placed "$id $side"]} { record $name 0 "could not run: [expr {$why ne "" ? $why : "not drawn"}]"; continue }
            if {$why ne ""} { record $name 0 "could not run: $why"; continue }
            lassign [dict get $placed "$id $side"] cell copy arr
            lassign [judge $want $side [errors_of $id $side $engine] "[side_value $c $side] um in $cell (array $arr)"] ok detail
            if {$side eq "past" && $want eq "-"} { dict lappend unchecked $engine $drm; set detail "$engine does not check $drm (it has no such rule); $detail" }
            if {$side eq "past" && $want ne "-" && $ok} { set caught 1 }
            record $name $ok $detail
        }
        if {$side eq "past" && !$caught} { lappend caught_by_none "$drm ([dict get $c layer] [dict get $c kind])" }
    }
}
# The verdict itself, planted: the first case both engines check, judged on the other side's
# errors (a clean past case, a dirty at case), on its own errors under another rule's name,
# and with its errors moved out of the planted cell: each must fail.
set planted_ok 0; set planted_detail "no case both engines check was drawn and checked"
foreach c $drc_limit_cases {
    set id [dict get $c key]; set want [dict get $c klayout]
    if {$want eq "-" || [dict get $c magic] eq "-" || $why_klayout ne "" || ![dict exists $placed "$id past"] || ![dict exists $placed "$id at"]} continue
    set past [errors_of $id past klayout]; set at [errors_of $id at klayout]
    set moved [lmap e $past {lreplace $e 2 2 out}]
    set v [list [lindex [judge $want past $at x] 0] [lindex [judge $want at $past x] 0] \
               [lindex [judge $want.other past $past x] 0] [lindex [judge $want past $moved x] 0]]
    set planted_ok [expr {[llength $past] && $v eq {0 0 0 0}}]
    set planted_detail "$::hamsff::rule_drm($id) by klayout: clean past, dirty at, another rule, outside the planted cell judged: [join [lmap x $v {expr {$x ? "passes" : "fails"}}] {, }]"
    break
}
record "drc_limit planted: wrong verdicts are caught" $planted_ok $planted_detail
record "drc_limit past cases caught by an engine" [expr {![llength $caught_by_none]}] \
    "[expr {[llength $drc_limit_cases] - [llength $caught_by_none]}] of [llength $drc_limit_cases] rules[expr {[llength $caught_by_none] ? "; caught by neither: [join $caught_by_none {, }]" : ""}]; not checked by the kit deck: [join [dict get $unchecked klayout] {, }]; not checked by Magic: [expr {[llength [dict get $unchecked magic]] ? [join [dict get $unchecked magic] {, }] : "none"}]"
record "drc_limit no error outside the case arrays" [expr {$why_klayout eq "" && ![llength $stray]}] \
    [expr {$why_klayout ne "" ? "could not run: $why_klayout" : [llength $stray] ? [join [lrange $stray 0 5] "; "] : "every KLayout item lies in a case array"}]
