# hamsff checks.  usage: tclsh tests/run_tests.tcl CELL ...
# Every check is paired with a planted fault that the same check must catch.
# Ends with "N passed, N failed"; exits 1 on any failure.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
set cells $argv
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set passed 0; set failed 0; set failures {}
file mkdir build/tests

proc record {name ok {detail ""}} {
    global passed failed failures
    set detail [string map {\t " " \n " | "} $detail]
    if {$ok} { incr passed; puts "PASS $name\t$detail" } else { incr failed; lappend failures $name; puts "FAIL $name\t$detail" }
    flush stdout
}
# Run a command; return {exitcode output}.
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        set code [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
        return [list $code $out]
    }
    return [list 0 $out]
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# ---- check procedures: each returns {ok detail} --------------------------------
proc magic_drc {dir cell} {
    global magic
    set rep build/tests/$cell.magic_drc.txt
    file delete $rep
    run {*}$magic scripts/drc_magic.tcl $dir $cell [file normalize $rep]
    if {![file exists $rep]} { return [list 0 "no report"] }
    set t [slurp $rep]
    if {![regexp "cell $cell\n" $t]} { return [list 0 "report names another cell"] }
    regexp {total (\d+)} $t -> n
    return [list [expr {$n == 0}] "$n errors: [string map {\n " | "} [string trim [lrange [split $t \n] 1 end-1]]]" $t]
}
proc klayout_drc {gds cell} {
    lassign [run bash scripts/klayout_drc.sh $gds $cell build/tests/$cell.klayout.lyrdb] rc out
    if {$rc} { return [list 0 $out] }
    set n [lindex $out 0]
    set cats [lsort -unique [regexp -all -inline {<category>'?([^<']+)'?</category>\s*<cell>} [slurp build/tests/$cell.klayout.lyrdb]]]
    return [list [expr {$n == 0}] "$n items" $cats]
}
proc lvs {layout_spice cell tag} {
    lassign [run bash scripts/lvs.sh $layout_spice cells/$cell/$cell.spice $cell build/tests/$cell.$tag.lvs.rpt] rc out
    return [list [expr {$rc == 0}] $out]
}
proc funcsim {cell netlist tag {corners ""}} {
    lassign [run tclsh sim/funcsim.tcl $cell $netlist build/tests/func_${cell}_$tag 80 12345 $corners] rc out
    return [list [expr {$rc == 0}] [string map {\n " | "} $out]]
}
# The committed version of a repository file (make may have rewritten the work tree copy).
proc committed {path} {
    set out build/tests/committed_[string map {/ _} $path]
    if {[catch {exec sh -c "git show HEAD:$path > $out" 2>@1}]} { file copy -force $path $out }
    return $out
}
proc same_file {a b} {
    if {![file exists $a] || ![file exists $b]} { return [list 0 "missing $a or $b"] }
    set ok [expr {[slurp $a] eq [slurp $b]}]
    return [list $ok [expr {$ok ? "identical" : "$a differs from $b"}]]
}
proc lef_macro_is {text cell} {
    return [expr {[regexp -line {^MACRO (\S+)} $text -> m] && $m eq $cell}]
}
proc plant {cell kind} {
    global magic
    set out [file normalize build/faults/$kind/$cell]
    file delete -force $out
    lassign [run {*}$magic scripts/plant_fault.tcl $cell $kind $out] rc msg
    if {$rc || ![file exists $out/$cell.mag]} { error "plant $kind on $cell failed: $msg" }
    return $out
}
proc extract {dir cell} {
    global magic
    lassign [run {*}$magic scripts/extract.tcl $dir $cell] rc msg
    if {$rc} { error "extract $dir failed: $msg" }
}

# ---- the checks ---------------------------------------------------------------

proc cell_checks {cell} {
    set dir build/cells/$cell
    # DRC: Magic drc(full) and the kit KLayout deck, between taps and in the array
    foreach tb {taps array} {
        lassign [magic_drc build/testbeds ${cell}_$tb] ok d
        record "$cell magic-drc ${tb}" $ok $d
        lassign [klayout_drc build/testbeds/${cell}_$tb.gds ${cell}_$tb] ok d
        record "$cell klayout-drc ${tb}" $ok $d
    }
    # LVS
    lassign [lvs $dir/${cell}_lvs.spice $cell clean] ok d
    record "$cell lvs" $ok $d
    # simulation of both parasitic netlists against the Verilog model
    foreach kind {rc c} {
        lassign [funcsim $cell $dir/${cell}_$kind.spice $kind] ok d
        record "$cell pex-$kind vs verilog" $ok $d
    }
    # the LEF macro carries the cell's own name (Magic names a cell saved by path after the path)
    record "$cell lef macro named $cell" [lef_macro_is [slurp $dir/$cell.lef] $cell] ""
    set renamed [regsub -line {^MACRO \S+} [slurp $dir/$cell.lef] "MACRO [file normalize $dir]/$cell"]
    record "$cell fault path-named macro caught" [expr {![lef_macro_is $renamed $cell]}] ""
    # committed LEF equals the one built from source
    lassign [same_file $dir/$cell.lef [committed lef/$cell.lef]] ok d
    record "$cell lef regenerated equals lef/$cell.lef" $ok $d

    # ---- planted faults: each check must fail on its copy ----
    if {[catch {
        set f [plant $cell spacing]
        lassign [magic_drc $f $cell] ok d text
        record "$cell fault spacing caught by magic" [expr {!$ok && [string match *poly.2* $text]}] $d
        lassign [klayout_drc $f/$cell.gds $cell] ok d cats
        record "$cell fault spacing caught by klayout" [expr {!$ok && [string match *poly.2* $cats]}] "$d $cats"

        set f [plant $cell contact]
        extract $f $cell
        lassign [lvs $f/${cell}_lvs.spice $cell contact] ok d
        record "$cell fault contact caught by lvs" [expr {!$ok}] $d

        set kinds {swap cut}
        # an asymmetric set/reset cell: SET_B and RESET_B swapped too
        if {[dict exists [slurp $dir/$cell.facts] pins SET_B]} { lappend kinds swap_sr }
        foreach kind $kinds {
            set f [plant $cell $kind]
            extract $f $cell
            lassign [lvs $f/${cell}_lvs.spice $cell $kind] ok d
            record "$cell fault $kind caught by lvs" [expr {!$ok}] $d
            lassign [funcsim $cell $f/${cell}_rc.spice fault_$kind tt] ok d
            record "$cell fault $kind caught by simulation" [expr {!$ok}] $d
        }
        # a LEF pin moved off its shape must not compare equal
        set l [slurp lef/$cell.lef]
        regexp {PIN D\n.*?RECT\s+([0-9.]+)} $l -> x
        set moved build/tests/$cell.moved.lef
        set h [open $moved w]; puts -nonewline $h [regsub {(PIN D\n.*?RECT\s+)[0-9.]+} $l "\\1[format %.3f [expr {$x + 0.46}]]"]; close $h
        lassign [same_file $dir/$cell.lef $moved] ok d
        record "$cell fault moved LEF pin caught by lef compare" [expr {!$ok}] $d
    } err]} { record "$cell planted faults" 0 $err }
}


# One cell's checks in this process (used by the parallel driver below).
if {[lindex $cells 0] eq "--cell"} {
    cell_checks [lindex $cells 1]
    exit 0
}
set site_built build/tests/hamsff_site.lef
run tclsh scripts/write_site_lef.tcl $site_built
lassign [same_file $site_built [committed lef/hamsff_site.lef]] ok d
record "site-lef regenerated equals lef/hamsff_site.lef" $ok $d

# Cells in parallel, HAMSFF_JOBS at a time (2 by default: CI machines may have 2 cores).
set jobs [expr {[info exists env(HAMSFF_JOBS)] ? $env(HAMSFF_JOBS) : 2}]
run sh -c "printf '%s\\n' $cells | xargs -P $jobs -I{} sh -c 'tclsh tests/run_tests.tcl --cell {} > build/tests/{}.out 2>&1'"
foreach cell $cells {
    set out [expr {[file exists build/tests/$cell.out] ? [slurp build/tests/$cell.out] : ""}]
    set seen 0
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) (.*)$} $line -> verdict rest]} {
            incr seen
            lassign [split $rest \t] name detail
            record $name [expr {$verdict eq "PASS"}] $detail
        }
    }
    if {!$seen} { record "$cell checks" 0 "no result: [string range $out end-300 end]" }
}

# Originality: no cell equals a kit cell on diff, poly, li1, met1 (any mirror);
# a planted flattened copy of sky130_fd_sc_hd__dfxtp_1 must be caught.
set planted [file normalize build/tests/planted_kit_copy.gds]
run klayout -b -r scripts/plant_kit_copy.py -rd kitcell=sky130_fd_sc_hd__dfxtp_1 -rd path=$planted
set gdslist [concat [lmap c $cells {file normalize build/cells/$c/$c.gds}] [list $planted]]
set orep [file normalize build/tests/originality.txt]
file delete $orep
run klayout -b -r scripts/originality.py -rd gds=[join $gdslist ,] -rd report=$orep
set otext [expr {[file exists $orep] ? [slurp $orep] : ""}]
foreach c $cells {
    record "$c originality vs kit cells" [regexp -line "^$c original" $otext] [lindex [regexp -inline -line "^$c .*$" $otext] 0]
}
record "fault kit copy caught by originality" [regexp -line {^planted_kit_copy EQUALS sky130_fd_sc_hd__dfxtp_1} $otext] [lindex [regexp -inline -line {^planted_kit_copy .*$} $otext] 0]

# Abutment of every cell with every other
if {[llength $cells] > 1} {
    lassign [magic_drc build/testbeds hamsff_mix] ok d
    record "mix magic-drc" $ok $d
    lassign [klayout_drc build/testbeds/hamsff_mix.gds hamsff_mix] ok d
    record "mix klayout-drc" $ok $d
}

# Checks of other concerns: tests/check_*.tcl print "PASS name detail" / "FAIL name detail".
foreach script [lsort [glob -nocomplain tests/check_*.tcl]] {
    lassign [run tclsh $script {*}$cells] rc out
    set seen 0
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) (\S+.*)$} $line -> verdict rest]} {
            incr seen
            set name [lindex $rest 0]; set detail [lrange $rest 1 end]
            record "[file rootname [file tail $script]]: $name" [expr {$verdict eq "PASS"}] $detail
        }
    }
    if {$rc && !$seen} { record [file tail $script] 0 "exited $rc: [string range $out end-400 end]" }
}

puts ""
if {$failed} { puts "failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
