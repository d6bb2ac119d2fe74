# hamsff checks.  usage: tclsh tests/run_tests.tcl CELL ...
# Every check is paired with a planted fault that the same check must catch.
# A check that cannot run (a missing artifact, a tool that dies, a script that prints no
# result) is a failure under its own name: nothing is skipped.  Ends with
# "N passed, N failed", then prints docs/not-yet-met.md; exits 1 on any failure.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source cells/cells.tcl
source scripts/negedge.tcl
set cells $argv
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set passed 0; set failed 0; set failures {}; set times {}
# below this likeness (XOR / union area of diff, poly, li1, met1) a cell row is a kit copy
set copy_threshold $::hamsff::copy_threshold
# planted faults are simulated on their C netlists at tt, both supplies, over 32 cycles (the
# fixed set/reset sequences end at cycle 31): a fault needs to fail, not to be timed
set fault_sim [list -corners [lindex $::hamsff::check_corners 0] -cycles 32]
file mkdir build/tests
# Each process of the run writes into a folder of its own (reports, logs, simulation run
# folders): a per-cell run (--cell, several at a time, see below) into build/tests/cells/CELL,
# the driver into build/tests/run.
set wdir [expr {[lindex $cells 0] eq "--cell" ? "build/tests/cells/[lindex $cells 1]" : "build/tests/run"}]
file mkdir $wdir

proc record {name ok {detail ""}} {
    global passed failed failures
    set detail [string map {\t " " \n " | "} $detail]
    if {$ok} { incr passed; puts "PASS $name\t$detail" } else { incr failed; lappend failures $name; puts "FAIL $name\t$detail" }
    flush stdout
}
# A check: BODY (run in the caller) returns {ok detail ...}; an error in it is a failure.
proc check {name body} {
    if {[catch {uplevel 1 $body} res]} { record $name 0 "could not run: $res"; return }
    record $name [lindex $res 0] [lindex $res 1]
}
# Wall and CPU time of a part of the run, printed at the end (and passed up by the per-cell
# runs).  CPU: this process and its finished children, user + system (Linux /proc).
source scripts/cpu_time.tcl
proc cpu_now {} { return [tcl::mathop::+ {*}[cpu_seconds]] }
proc timed {label body} {
    set t0 [clock milliseconds]
    set c0 [cpu_now]
    set rc [catch {uplevel 1 $body} res opts]
    set s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set c [format %.1f [expr {[cpu_now] - $c0}]]
    lappend ::times $label [list $s $c]
    puts "TIME $label\t$s\t$c"
    flush stdout
    return -options $opts $res
}
# Run a command; return {exitcode output}.
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : [lindex $ec 0] eq "CHILDKILLED" ? "killed by [lindex $ec 2]" : 1}]
        return [list $code $out]
    }
    return [list 0 $out]
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc need {args} {
    foreach f $args { if {![file exists $f]} { error "missing $f (its build step failed or did not run)" } }
}

# ---- results of another process: nothing may be lost -----------------------------------
# OUT is the process's output, RC its exit code.  Returns {name ok detail} triples: every
# PASS/FAIL line, plus a failure named NAME when the process exited non-zero (or was
# killed) without a FAIL line, printed no result at all, or (END given) did not reach
# the line END.
proc collect {name out rc {end ""}} {
    set res {}
    set nfail 0
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) (\S.*)$} $line -> verdict rest]} {
            if {[string first \t $rest] >= 0} {
                lassign [split $rest \t] n detail
            } else {
                # the line is text, not a Tcl list: a brace in a detail must not break it
                regexp {^(\S+)\s*(.*)$} $rest -> n detail
            }
            if {$verdict eq "FAIL"} { incr nfail }
            lappend res [list $n [expr {$verdict eq "PASS"}] $detail]
        }
    }
    set tail [string range [string trim $out] end-300 end]
    if {![llength $res]} {
        lappend res [list $name 0 "exit $rc, printed no result line: $tail"]
    } elseif {$rc ne "0" && !$nfail} {
        lappend res [list $name 0 "exit $rc after [llength $res] results, none failed: $tail"]
    } elseif {$end ne "" && ![regexp -line "^[string map {* \\* ? \\? \[ \\\[ \] \\\]} $end]\$" $out]} {
        lappend res [list $name 0 "stopped before its end ($end) after [llength $res] results: $tail"]
    }
    return $res
}

# ---- check procedures: each returns {ok detail} -----------------------------------------
proc magic_drc {dir cell} {
    global magic
    need $dir/$cell.mag
    set rep $::wdir/$cell.magic_drc.txt
    file delete $rep
    run {*}$magic scripts/drc_magic.tcl $dir $cell [file normalize $rep]
    if {![file exists $rep]} { return [list 0 "no report"] }
    set t [slurp $rep]
    if {![regexp "cell $cell\n" $t]} { return [list 0 "report names another cell"] }
    if {![regexp {total (\d+)} $t -> n]} { return [list 0 "report has no total"] }
    return [list [expr {$n == 0}] "$n errors: [string map {\n " | "} [string trim [lrange [split $t \n] 1 end-1]]]" $t]
}
proc klayout_drc {gds cell} {
    need $gds
    lassign [run bash scripts/klayout_drc.sh $gds $cell $::wdir/$cell.klayout.lyrdb] rc out
    if {$rc} { return [list 0 $out] }
    set n [lindex $out 0]
    set cats [lsort -unique [regexp -all -inline {<category>'?([^<']+)'?</category>\s*<cell>} [slurp $::wdir/$cell.klayout.lyrdb]]]
    return [list [expr {$n == 0}] "$n items" $cats]
}
proc lvs {layout_spice cell tag {schematic ""}} {
    if {$schematic eq ""} { set schematic cells/$cell/$cell.spice }
    need $layout_spice $schematic
    lassign [run bash scripts/lvs.sh $layout_spice $schematic $cell $::wdir/$cell.$tag.lvs.rpt] rc out
    return [list [expr {$rc == 0}] $out]
}
# funcsim on several netlists (TAG=FILE) in one session per corner: {rc {tag {ok detail}}}
proc funcsim {cell dirtag netlists args} {
    dict for {tag f} $netlists { need $f }
    set argl [lmap {t f} $netlists {string cat $t = $f}]
    lassign [run tclsh sim/funcsim.tcl $cell $::wdir/func_${cell}_$dirtag {*}$args {*}$argl] rc out
    set res {}
    dict for {tag f} $netlists {
        set lines [regexp -all -inline -line "^funcsim $cell $tag .*$" $out]
        set ok [expr {[llength $lines] > 0 && ![string match "* FAIL,*" [join $lines]]}]
        dict set res $tag [list $ok [expr {[llength $lines] ? [join $lines " | "] : "no result: [string range $out end-300 end]"}]]
    }
    return [list $rc $res]
}
# The committed version of a repository file (make may have rewritten the work tree copy).
proc committed {path} {
    set out $::wdir/committed_[string map {/ _} $path]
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
    if {$rc || ![file exists $out/$cell.mag]} {
        set why [expr {[regexp -line {^plant_fault: .*$} $msg why] ? $why : [string range $msg end-400 end]}]
        error "plant $kind on $cell failed: $why"
    }
    return $out
}
proc extract {dir cell} {
    global magic
    lassign [run {*}$magic scripts/extract.tcl $dir $cell] rc msg
    if {$rc} { error "extract $dir failed: $msg" }
}
# LEF against GDS (scripts/lefgds_cell.py) on jobs {tag {lef gds}}: dict tag -> kind -> {ok detail}
proc lefgds {cell jobs} {
    set spec [join [lmap {t f} $jobs {string cat $t = [lindex $f 0] @ [lindex $f 1]}] ";"]
    dict for {t f} $jobs { need {*}$f }
    set rep [file normalize $::wdir/lefgds/$cell.txt]
    file mkdir [file dirname $rep]
    file delete $rep
    set kinds [lmap p [hamsff::port_order $cell] {string cat $p : [join [lef_kind $cell $p] :]}]
    run klayout -b -r scripts/lefgds_cell.py -rd jobs=$spec -rd ports=[join [hamsff::port_order $cell] ,] \
        -rd kinds=[join $kinds ,] -rd site=$::hamsff::site_name -rd symmetry=$::hamsff::symmetry \
        -rd site_w=$::hamsff::site_width -rd cell_h=$::hamsff::cell_height -rd report=$rep
    need $rep
    set res {}
    foreach {- t k v d} [regexp -all -inline -line {^RESULT (\S+) (\S+) (ok|bad) (.*)$} [slurp $rep]] {
        dict set res $t $k [list [expr {$v eq "ok"}] $d]
    }
    return $res
}
# The DIRECTION and USE a cell's LEF pin must have: the kit's supplies and bodies are
# bidirectional power or ground, the described outputs OUTPUT, every other pin INPUT.
proc lef_kind {cell pin} {
    switch -- $pin {
        VGND - VNB { return {INOUT GROUND} }
        VPWR - VPB { return {INOUT POWER} }
    }
    return [expr {$pin in [hamsff::pins_of $cell output] ? {OUTPUT SIGNAL} : {INPUT SIGNAL}}]
}
proc lefgds_get {res tag kind} {
    if {![dict exists $res $tag $kind]} { return [list 0 "no $kind result for $tag"] }
    return [dict get $res $tag $kind]
}
# PIN's block of a LEF text: {first last} character indices.
proc lef_pin_block {text pin} {
    if {![regexp -indices "\n\\s*PIN $pin\n.*?\n\\s*END $pin\n" $text idx]} { error "no PIN $pin" }
    return $idx
}
# A copy of a LEF text with EXP replaced by SUB (regsub) in PIN's block only.
proc lef_pin_edit {text pin exp sub} {
    lassign [lef_pin_block $text $pin] a b
    set block [string range $text $a $b]
    if {![regsub $exp $block $sub block]} { error "PIN $pin has no match for $exp" }
    return [string replace $text $a $b $block]
}
# A copy of a LEF text with the first RECT on LAYER of PIN set to RECT (um).
proc lef_pin_rect {text pin layer rect} {
    return [lef_pin_edit $text $pin "(LAYER $layer ;\\s*\n\\s*RECT )\[-0-9. \]+;" "\\1[join [lmap v $rect {format %.3f $v}] { }] ;"]
}
# A copy of a LEF text with one more RECT (um) on LAYER of PIN.
proc lef_pin_add_rect {text pin layer rect} {
    return [lef_pin_edit $text $pin "(LAYER $layer ;\\s*\n)(\\s*)(RECT )" "\\1\\2RECT [join [lmap v $rect {format %.3f $v}] { }] ;\n\\2\\3"]
}
# A copy of a LEF text with the rects of PIN's first LAYER line moved to another layer.
proc lef_pin_layer {text pin layer} {
    if {![regexp -indices "\n\\s*PIN $pin\n.*?\n\\s*END $pin\n" $text idx]} { error "no PIN $pin" }
    lassign $idx a b
    set block [string range $text $a $b]
    if {![regsub {LAYER (li1|met1) ;} $block "LAYER $layer ;" block]} { error "PIN $pin has no li1/met1 port" }
    return [string replace $text $a $b $block]
}

# ---- the per-cell checks -----------------------------------------------------------------
proc cell_checks {cell} {
    set dir build/cells/$cell
    # DRC: Magic drc(full) and the kit KLayout deck, between taps and in the array
    foreach tb {taps array} {
        timed "$cell drc $tb" {
            check "$cell magic-drc ${tb}" { magic_drc build/testbeds ${cell}_$tb }
            check "$cell klayout-drc ${tb}" { klayout_drc build/testbeds/${cell}_$tb.gds ${cell}_$tb }
        }
    }
    timed "$cell lvs" { check "$cell lvs" { lvs $dir/${cell}_lvs.spice $cell clean } }
    # simulation of both parasitic netlists against the Verilog model, one session per corner
    timed "$cell funcsim rc+c" {
        set pex {}
        foreach kind {rc c} {
            set f $dir/${cell}_$kind.spice
            if {[file exists $f]} { dict set pex $kind $f } else { record "$cell pex-$kind vs verilog" 0 "could not run: missing $f (its build step failed or did not run)" }
        }
        if {![dict size $pex]} {
        } elseif {[catch {funcsim $cell pex $pex} fs]} {
            foreach kind [dict keys $pex] { record "$cell pex-$kind vs verilog" 0 "could not run: $fs" }
        } else {
            foreach kind [dict keys $pex] { record "$cell pex-$kind vs verilog" {*}[dict get [lindex $fs 1] $kind] }
        }
    }
    # the LEF macro carries the cell's own name (Magic names a cell saved by path after the path)
    check "$cell lef macro named $cell" { need $dir/$cell.lef; list [lef_macro_is [slurp $dir/$cell.lef] $cell] "" }
    check "$cell fault path-named macro caught" {
        set renamed [regsub -line {^MACRO \S+} [slurp $dir/$cell.lef] "MACRO [file normalize $dir]/$cell"]
        list [expr {![lef_macro_is $renamed $cell]}] ""
    }
    # committed LEF equals the one built from source
    check "$cell lef regenerated equals lef/$cell.lef" { same_file $dir/$cell.lef [committed lef/$cell.lef] }

    # LEF against GDS on every layer, with planted LEF/GDS copies in the same KLayout run
    timed "$cell lef-vs-gds" { lef_checks $cell $dir }

    # ---- planted faults: each check must fail on its copy ----
    timed "$cell planted layout faults" {
        check "$cell fault spacing caught by magic" {
            set f [plant $cell spacing]
            lassign [magic_drc $f $cell] ok d text
            list [expr {!$ok && [string match *poly.2* $text]}] $d
        }
        check "$cell fault spacing caught by klayout" {
            lassign [klayout_drc build/faults/spacing/$cell/$cell.gds $cell] ok d cats
            list [expr {!$ok && [string match *poly.2* $cats]}] "$d $cats"
        }
        check "$cell fault contact caught by lvs" {
            set f [plant $cell contact]
            extract $f $cell
            lassign [lvs $f/${cell}_lvs.spice $cell contact] ok d
            list [expr {!$ok}] $d
        }
    }
    set kinds {swap cut}
    # an asymmetric set/reset cell: SET_B and RESET_B swapped too
    if {[llength [hamsff::pins_of $cell preset]] && [llength [hamsff::pins_of $cell clear]]} { lappend kinds swap_sr }
    # every faulty netlist of the cell in one simulation session (tt)
    set sim {}
    timed "$cell faults planted, extracted, lvs" {
        foreach kind $kinds {
            if {[catch {
                set f [plant $cell $kind]
                extract $f $cell
                dict set sim $kind $f/${cell}_c.spice
            } err]} {
                dict set sim $kind "could not plant: $err"
                record "$cell fault $kind caught by lvs" 0 "could not plant: $err"
                continue
            }
            check "$cell fault $kind caught by lvs" { lassign [lvs $f/${cell}_lvs.spice $cell $kind] ok d; list [expr {!$ok}] $d }
        }
        if {[catch {negedge_cell $cell $dir} ng]} { set ng [list "could not plant: $ng" ""] }
        lassign $ng netlist how
        dict set sim negedge_cell $netlist
    }
    timed "$cell faults simulated" {
        set run [dict filter $sim script {k v} {file exists $v}]
        set why ""
        if {[catch {lindex [funcsim $cell faults $run {*}$::fault_sim] 1} res]} { set why "could not run: $res"; set res {} }
        dict for {kind netlist} $sim {
            set what [expr {$kind eq "negedge_cell" ? "fault negedge cell (model posedge)" : "fault $kind"}]
            if {![dict exists $res $kind]} {
                record "$cell $what caught by simulation" 0 [expr {[file exists $netlist] ? $why : $netlist}]
                continue
            }
            lassign [dict get $res $kind] ok d
            record "$cell $what caught by simulation" [expr {!$ok && [string match "* FAIL,*" $d]}] \
                [expr {$kind eq "negedge_cell" ? "$how; $d" : $d}]
        }
    }
    timed "$cell fault negedge model" {
        check "$cell fault negedge model (cell posedge) caught by simulation" { negedge_model $cell $dir }
    }
    # a LEF pin moved off its shape must not compare equal
    check "$cell fault moved LEF pin caught by lef compare" {
        set l [slurp [committed lef/$cell.lef]]
        regexp {PIN D\n.*?RECT\s+([0-9.]+)} $l -> x
        set moved $::wdir/$cell.moved.lef
        spit $moved [regsub {(PIN D\n.*?RECT\s+)[0-9.]+} $l "\\1[format %.3f [expr {$x + 0.46}]]"]
        lassign [same_file $dir/$cell.lef $moved] ok d
        list [expr {!$ok}] $d
    }
}

# LEF against GDS: the real views and the planted copies in one KLayout run.
proc lef_checks {cell dir} {
    set lef $dir/$cell.lef; set gds $dir/$cell.gds
    set fd [file normalize build/faults/lefgds/$cell]
    file mkdir $fd
    set jobs [dict create real [list $lef $gds]]
    # copies judged at their limits: tag {kind what must-fail}
    set limits {}
    if {[catch {
        set text [slurp $lef]
        set data [lindex [hamsff::pins_of $cell data] 0]
        # a data pin's port moved to met2 (no met2 drawn)
        spit $fd/met2.lef [lef_pin_layer $text $data met2]
        # the OBS block removed
        if {![regsub {\n\s*OBS\n.*?\n\s*END\n} $text "\n" noobs]} { error "no OBS in $lef" }
        spit $fd/noobs.lef $noobs
        regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $text -> w h
        # SIZE one site wider than the boundary (still whole sites)
        spit $fd/wider.lef [regsub {SIZE\s+[\d.]+} $text [format "SIZE %.3f" [expr {$w + $::hamsff::site_width}]]]
        # off the site grid: SIZE and the GDS boundary both 0.10 um wider (equal, but not whole sites)
        set off [format %.3f [expr {$w + 0.10}]]
        spit $fd/offgrid.lef [regsub {SIZE\s+[\d.]+} $text "SIZE $off"]
        lassign [run klayout -b -r scripts/plant_boundary.py -rd src=[file normalize $gds] -rd dst=$fd/offgrid.gds -rd cell=$cell -rd width=$off] rc o
        if {$rc} { error "plant_boundary: $o" }
        foreach t {met2 noobs wider} { dict set jobs $t [list $fd/$t.lef $gds] }
        dict set jobs offgrid [list $fd/offgrid.lef $fd/offgrid.gds]
        # at the limits: the data pin's met1 shape (the cell's facts: its drawn track) a grid
        # step past its top edge, exactly on it, with one more shape on the clock pin's
        # track, and grown to touch the nearer rail; the output written INPUT; VGND written USE SIGNAL; the
        # kit's site for the library's; SYMMETRY dropped
        set facts [slurp $dir/$cell.facts]
        set dbox [dict get $facts pins $data]
        lassign $dbox x1 y1 x2 y2
        set g $::hamsff::mfg_grid
        set out [lindex [hamsff::pins_of $cell output] 0]
        set clk [lindex [hamsff::pins_of $cell clock] 0]
        set edits [list \
            pin_out  pins  "LEF pin one grid step past its drawn shape" 1 [lef_pin_rect $text $data met1 [list $x1 $y1 $x2 [expr {$y2 + $g}]]] \
            pin_on   pins  "LEF pin exactly on its drawn shape" 0 [lef_pin_rect $text $data met1 $dbox] \
            pin_net  pins  "LEF pin shape on a drawn shape of another net ($clk)" 1 [lef_pin_add_rect $text $data met1 [dict get $facts pins $clk]] \
            pin_rail pins  "LEF pin touching a drawn shape of another net (a rail)" 1 [lef_pin_rect $text $data met1 [touch_rail $dbox]] \
            dir_out  kinds "output $out written DIRECTION INPUT" 1 [lef_pin_edit $text $out {DIRECTION OUTPUT ;} {DIRECTION INPUT ;}] \
            vgnd_sig kinds "VGND written USE SIGNAL" 1 [lef_pin_edit $text VGND {USE GROUND ;} {USE SIGNAL ;}] \
            kit_site macro "MACRO on the kit's site $::hamsff::kit_site" 1 [regsub -line {^(\s*SITE )\S+ ;} $text "\\1$::hamsff::kit_site ;"] \
            no_sym   macro "SYMMETRY dropped" 1 [regsub -line {^\s*SYMMETRY [^;]*;\n} $text ""]]
        foreach {tag kind what fail copy} $edits {
            if {$copy eq $text && $tag ne "pin_on"} { error "$tag: the LEF has nothing to change" }
            spit $fd/$tag.lef $copy
            dict set jobs $tag [list $fd/$tag.lef $gds]
            lappend limits $tag $kind $what $fail
        }
    } err]} { record "$cell lef planted copies" 0 "could not plant: $err" }
    set why ""
    if {[catch {lefgds $cell $jobs} res]} { set why " (could not run: $res)"; set res {} }
    set names {pins "lef pins on drawn shapes of their own net" cover "lef pins+obs cover every drawn routing shape"
               size "lef size equals gds boundary" site "lef width whole sites (site grid)"
               macro "lef class, site and symmetry the library's" kinds "lef pin directions and uses as described"}
    foreach {k label} $names {
        lassign [lefgds_get $res real $k] ok d
        record "$cell $label" $ok "$d$why"
    }
    foreach {tag k what} {met2 pins "LEF pin moved to met2" noobs cover "LEF OBS removed"
                          wider size "LEF SIZE one site wider than the boundary" offgrid site "width off the site grid (LEF and GDS)"} {
        if {![dict exists $jobs $tag]} continue
        lassign [lefgds_get $res $tag $k] ok d
        # the fault must fail exactly the check named for it
        record "$cell fault $what caught by $k check" [expr {!$ok}] $d
    }
    if {[dict exists $jobs offgrid]} {
        lassign [lefgds_get $res offgrid size] ok d
        record "$cell fault off-grid width passes size check (only the site check sees it)" $ok $d
    }
    # at the limits: a fault fails its check and no other; the copy at the limit fails none
    foreach {tag k what fail} $limits {
        set others {}
        foreach {o -} $names {
            if {$o ne $k && ![lindex [lefgds_get $res $tag $o] 0]} { lappend others $o }
        }
        lassign [lefgds_get $res $tag $k] ok d
        set note [expr {[llength $others] ? "; also failed: [join $others {, }]" : ""}]
        if {$fail} {
            record "$cell fault $what caught by $k check" [expr {!$ok && ![llength $others]}] "$d$note"
        } else {
            record "$cell $what passes every check" [expr {$ok && ![llength $others]}] "$d$note"
        }
    }
}
# A met1 box grown up or down until its edge meets the nearer supply rail's edge.
proc touch_rail {box} {
    lassign $box x1 y1 x2 y2
    set h [expr {$::hamsff::rail_width / 2.0}]
    set best ""
    foreach {net y} $::hamsff::rails {
        set below [expr {$y1 - ($y + $h)}]
        set above [expr {($y - $h) - $y2}]
        if {$below >= 0 && ($best eq "" || $below < [lindex $best 0])} { set best [list $below [list $x1 [expr {$y + $h}] $x2 $y2]] }
        if {$above >= 0 && ($best eq "" || $above < [lindex $best 0])} { set best [list $above [list $x1 $y1 $x2 [expr {$y - $h}]]] }
    }
    if {$best eq ""} { error "no rail beside $box" }
    return [lindex $best 1]
}

# Negative edge, the model alone: a copy of the model with negedge on its clock.
proc negedge_model {cell dir} {
    set fd [file normalize build/faults/negedge/$cell]
    set clk [hamsff::pins_of $cell clock]
    need cells/$cell/$cell.v $dir/${cell}_c.spice
    file mkdir $fd
    set v [slurp cells/$cell/$cell.v]
    if {![regsub -all "posedge\\s+$clk\\M" $v "negedge $clk" v]} { error "no posedge $clk in the model" }
    spit $fd/model_negedge.v $v
    # the genuine cell's waveforms from its own check (funcsim rc+c), compared with the faulty model
    lassign [dict get [lindex [funcsim $cell fault_negedge_model [dict create c $dir/${cell}_c.spice] -model $fd/model_negedge.v \
        -reuse $::wdir/func_${cell}_pex] 1] c] ok d
    return [list [expr {!$ok && [string match "* FAIL,*" $d]}] $d]
}
# Negative edge, the cell alone (layout and schematic swapped alike): {netlist how}.
proc negedge_cell {cell dir} {
    set fd [file normalize build/faults/negedge/$cell]
    set clk [hamsff::pins_of $cell clock]
    if {[catch {plant $cell negedge} f]} {
        # the layout router found no room for the swapped phases: the extracted C netlist
        # of the cell with the same swap stands in for it
        if {![string match "*negedge layout not routable*" $f]} { error $f }
        need $dir/${cell}_c.spice
        file mkdir $fd
        set t [slurp $dir/${cell}_c.spice]
        spit $fd/${cell}_c_negedge.spice [negedge::schematic $t [negedge::phases $t $cell $clk]]
        return [list $fd/${cell}_c_negedge.spice "layout variant not routable, extracted C netlist with the phases swapped"]
    }
    extract $f $cell
    lassign [lvs $f/${cell}_lvs.spice $cell negedge $f/$cell.spice] lok ld
    return [list $f/${cell}_c.spice "layout and schematic swapped alike, LVS [expr {$lok ? "matches" : "does not match"}]"]
}

# One cell's checks in this process (used by the parallel driver below).
if {[lindex $cells 0] eq "--cell"} {
    cell_checks [lindex $cells 1]
    puts "END cell_checks"
    exit 0
}

set t_run [clock milliseconds]
set c_run [cpu_now]
check "site-lef regenerated equals lef/hamsff_site.lef" {
    set site_built $wdir/hamsff_site.lef
    run tclsh scripts/write_site_lef.tcl $site_built
    same_file $site_built [committed lef/hamsff_site.lef]
}

# ---- the runner's own planted faults: check scripts that would lose a failure -----------
foreach script [lsort [glob -nocomplain tests/cases/runner/*.tcl]] {
    # "# end: LINE" in a case: it stands for a run that must end with LINE (the per-cell runs)
    set end [expr {[regexp -line {^# end: (.*)$} [slurp $script] -> e] ? $e : ""}]
    lassign [run tclsh $script] rc out
    set res [collect [file tail $script] $out $rc $end]
    set lost [expr {![llength [lsearch -all -index 1 $res 0]]}]
    record "runner fault [file rootname [file tail $script]] counted as a failure" [expr {!$lost}] \
        "exit $rc; [join [lmap r $res {format "%s %s" [expr {[lindex $r 1] ? "PASS" : "FAIL"}] [lindex $r 0]}] {, }]"
}

# Cells in parallel, HAMSFF_JOBS at a time (by default the cores this process may use:
# nproc honours taskset, so a 2-core CI machine runs two).
set jobs [expr {[info exists env(HAMSFF_JOBS)] ? $env(HAMSFF_JOBS) : [exec nproc]}]
foreach cell $cells { file delete build/tests/$cell.out build/tests/$cell.rc }
timed "cells (parallel $jobs)" {
    run sh -c "printf '%s\\n' $cells | xargs -P $jobs -I{} sh -c 'tclsh tests/run_tests.tcl --cell {} > build/tests/{}.out 2>&1; echo \$? > build/tests/{}.rc'"
}
set cell_times {}
foreach cell $cells {
    set out [expr {[file exists build/tests/$cell.out] ? [slurp build/tests/$cell.out] : ""}]
    set rc [expr {[file exists build/tests/$cell.rc] ? [string trim [slurp build/tests/$cell.rc]] : "none"}]
    foreach r [collect "$cell checks" $out $rc "END cell_checks"] { record {*}$r }
    foreach {- label s c} [regexp -all -inline -line {^TIME ([^\t]+)\t(\S+)\t(\S+)$} $out] { lappend cell_times $label [list $s $c] }
}

# Originality: every row of every cell against every kit cell, by XOR likeness; planted
# kit copies (the kit peers of the described cells, edited) must all be caught.  At the
# threshold (scripts/plant_kit_copy.py): a kit row altered step by step up to the last step
# under it (caught), that row in row B of a double-height cell whose row A is a hamsff cell's
# own (caught by row B), and against a reference of the project's own (a hamsff row) that row
# altered to the last step under the threshold (caught) and the first over it (passes).
proc likeness_rows {line} {
    set rows {}
    foreach {- r kit pct} [regexp -all -inline {(row \S+) closest (\S+) ([\d.]+) %} $line] { dict set rows $r [list $kit $pct] }
    return $rows
}
proc report_line {text name} { return [lindex [regexp -inline -line "^$name .*$" $text] 0] }
timed "originality" {
    set planted_dir [file normalize build/faults/kit_copy]
    file delete -force $planted_dir
    set peers [lsort -unique [lmap c $cells {hamsff::cell_get $c kit_peer}]]
    set own [lindex $cells 0]
    set own_gds [file normalize build/cells/$own/$own.gds]
    lassign [run klayout -b -r scripts/plant_kit_copy.py -rd kitcells=[lindex $peers 0],[lindex $peers end] \
        -rd row_h=$::hamsff::row_height -rd outdir=$planted_dir \
        -rd threshold=$copy_threshold -rd rail_w=$::hamsff::rail_width -rd own=$own_gds] prc pout
    set planted [lsort [glob -nocomplain $planted_dir/planted_*.gds]]
    set at_limit [lmap v {limit_kit limit_dh} {expr {[file exists $planted_dir/$v.gds] ? "$planted_dir/$v.gds" : [continue]}}]
    set gdslist [concat [lmap c $cells {file normalize build/cells/$c/$c.gds}] $planted $at_limit]
    set orep [file normalize $wdir/originality.txt]
    file delete $orep
    run klayout -b -r scripts/originality.py -rd gds=[join $gdslist ,] -rd row_h=$::hamsff::row_height \
        -rd rail_w=$::hamsff::rail_width -rd threshold=$copy_threshold -rd report=$orep
    set otext [expr {[file exists $orep] ? [slurp $orep] : ""}]
    foreach c $cells {
        set line [report_line $otext $c]
        record "$c originality vs kit cells" [expr {[file exists build/cells/$c/$c.gds] && [regexp "^$c original " $line]}] \
            [expr {$line ne "" ? $line : "no result"}]
    }
    record "originality planted kit copies made" [expr {[llength $planted] >= 6}] "[llength $planted] variants of [lindex $peers 0] (stacked with [lindex $peers end])"
    foreach p $planted {
        set v [file rootname [file tail $p]]
        set line [report_line $otext $v]
        record "fault kit copy $v caught by originality" [regexp "^$v COPY " $line] [expr {$line ne "" ? $line : "no result"}]
    }
    # at the threshold: the planting's own measure (limits.txt: steps, likeness, likeness one step further)
    set limits {}
    if {[file exists $planted_dir/limits.txt]} {
        foreach {- v k a b} [regexp -all -inline -line {^(\S+) steps (\d+) likeness (\S+) next (\S+)$} [slurp $planted_dir/limits.txt]] {
            dict set limits $v [list $k $a $b]
        }
    }
    set T [expr {100.0 * $copy_threshold}]
    set peer [lindex $peers 0]
    check "fault kit copy one step under the threshold caught by originality" {
        if {![dict exists $limits limit_kit]} { error "not planted: [string range $pout end-300 end]" }
        lassign [dict get $limits limit_kit] k a b
        set line [report_line $otext limit_kit]
        lassign [dict get [likeness_rows $line] "row A"] kit pct
        list [expr {[regexp {^limit_kit COPY } $line] && $kit eq $peer && $pct < $T && 100 * $b >= $T}] \
            "$peer after $k steps: [format %.3f $pct] % (threshold [format %.1f $T] %; one step more [format %.3f [expr {100 * $b}]] %): $line"
    }
    check "fault kit row in row B of a cell with its own row A caught by originality" {
        if {![dict exists $limits limit_dh]} { error "not planted: [string range $pout end-300 end]" }
        set line [report_line $otext limit_dh]
        set rows [likeness_rows $line]
        lassign [dict get $rows "row A"] kit_a pct_a
        lassign [dict get $rows "row B"] kit_b pct_b
        list [expr {[regexp {^limit_dh COPY } $line] && $pct_a >= $T && $kit_b eq $peer && $pct_b < $T}] \
            "row A ($own's own) [format %.3f $pct_a] % to $kit_a, row B [format %.3f $pct_b] % to $kit_b: $line"
    }
    # the project's own row as the reference: the verdict flips between two steps at the threshold
    set own_rep [file normalize $wdir/originality_own.txt]
    file delete $own_rep
    run klayout -b -r scripts/originality.py -rd gds=$planted_dir/own_under.gds,$planted_dir/own_over.gds \
        -rd row_h=$::hamsff::row_height -rd rail_w=$::hamsff::rail_width -rd threshold=$copy_threshold \
        -rd report=$own_rep -rd reference=$planted_dir/own_reference.gds -rd prefix=hamsff_ref__
    set own_text [expr {[file exists $own_rep] ? [slurp $own_rep] : ""}]
    foreach {v verdict label} {own_under COPY "fault own row one step under the threshold caught by originality (own reference)"
                               own_over original "own row one step over the threshold passes originality (own reference)"} {
        check $label {
            if {![dict exists $limits $v]} { error "not planted: [string range $pout end-300 end]" }
            lassign [dict get $limits $v] k a b
            set line [report_line $own_text $v]
            lassign [dict get [likeness_rows $line] "row A"] kit pct
            set side [expr {$verdict eq "COPY" ? $pct < $T : $pct >= $T}]
            list [expr {[regexp "^$v $verdict " $line] && $kit eq "hamsff_ref__row_a" && $side}] \
                "$own row A after $k steps: [format %.3f $pct] % (threshold [format %.1f $T] %): $line"
        }
    }
}

# Abutment of every cell with every other
if {[llength $cells] > 1} {
    timed "mix drc" {
        check "mix magic-drc" { magic_drc build/testbeds hamsff_mix }
        check "mix klayout-drc" { klayout_drc build/testbeds/hamsff_mix.gds hamsff_mix }
    }
}

# Checks of other concerns: tests/check_*.tcl print "PASS name detail" / "FAIL name detail".
foreach script [lsort [glob -nocomplain tests/check_*.tcl]] {
    set sname [file rootname [file tail $script]]
    timed $sname { lassign [run tclsh $script {*}$cells] rc out }
    foreach r [collect [file tail $script] $out $rc] {
        lassign $r name ok detail
        record "$sname: $name" $ok $detail
    }
}

# The list of figures not yet met must exist, and every row must be one a check holds to:
# a bound that reads, and check names of check scripts that judge their results against the
# list (scripts/not_yet_met.tcl, nym::finish: what a row excuses there, and stale rows).
# Printed after the summary.  Planted: a copy with one row's bound cut, one with a name of a
# script that does not judge against the list.
source scripts/not_yet_met.tcl
set nym docs/not-yet-met.md
proc nym_row_faults {rows} {
    set bad {}
    foreach r $rows {
        set f [dict get $r figure]
        if {![llength [dict get $r clauses]]} { lappend bad "\"$f\": no bound" }
        foreach c [dict get $r clauses] { if {[lindex $c 0] eq "?"} { lappend bad "\"$f\": a bound clause that does not read: [lindex $c 1]" } }
        if {![llength [dict get $r names]]} { lappend bad "\"$f\": names no check" }
        foreach n [dict get $r names] {
            if {![regexp {^(check_\w+): \S+$} $n -> script] || ![file exists tests/$script.tcl] || [string first "nym::finish" [slurp tests/$script.tcl]] < 0} {
                lappend bad "\"$f\": $n is not a result of a check script that judges against the list"
            }
        }
    }
    return $bad
}
check "not-yet-met list $nym: every row with a bound and the checks it excuses" {
    need $nym
    set t [slurp $nym]
    set rows [nym::rows $t]
    set bad [nym_row_faults $rows]
    set cols [regexp -line {^\|\s*figure\s*\|\s*target\s*\|\s*measured\s*\|\s*bound\s*\|\s*checks\s*\|\s*command\s*\|} $t]
    list [expr {$cols && ![llength $bad]}] "[llength $rows] rows[expr {$cols ? "" : "; NOT the columns figure | target | measured | bound | checks | command"}][expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
}
check "not-yet-met planted: a row without its bound, a row naming a check that does not judge" {
    set rows [nym::rows [slurp $nym]]
    if {![llength $rows]} { error "the list has no row to plant in" }
    set r0 [lindex $rows 0]
    set a [nym_row_faults [lreplace $rows 0 0 [dict replace $r0 clauses {}]]]
    set b [nym_row_faults [lreplace $rows 0 0 [dict replace $r0 names [list "check_toggle: toggle_planted"]]]]
    list [expr {[llength $a] == 1 && [llength $b] == 1}] "bound cut: [lindex $a 0]; other script: [lindex $b 0]"
}

puts ""
puts "Wall and CPU time per part (s), whole run [format %.0f [expr {([clock milliseconds] - $t_run) / 1000.0}]] s wall, [format %.0f [expr {[cpu_now] - $c_run}]] s CPU:"
foreach {label sc} [concat $cell_times $times] { puts [format "  %-48s %8s wall %8s CPU" $label {*}$sc] }
if {$failed} { puts "failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
if {[file exists $nym]} { puts ""; puts [string trimright [slurp $nym]] }
exit [expr {$failed ? 1 : 0}]
