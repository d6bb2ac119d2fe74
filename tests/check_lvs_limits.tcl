# LVS at its limits (scripts/lvs.sh, as the gate and run_tests.tcl call it): the smallest
# changes the layout generator can draw must fail, the unchanged cells must pass, and in a
# set of cells one faulty cell must fail by its own name while the others match.
#   lvs_w_layout_<cell>       one device's W one grid step off in the layout only (the cell drawn
#                             again by its layout script with that role's size changed)
#   lvs_w_schematic_<cell>    the same step in the schematic only
#   lvs_l_layout_<cell>, lvs_l_schematic_<cell>   L likewise
#   lvs_finger_layout_<cell>  one n device drawn twice (a parallel finger, scripts/plant_fault.tcl)
#   lvs_finger_schematic_<cell>  one device line twice in the schematic
#   lvs_unchanged_<cell>      the built cell against its schematic (the cells above)
#   lvs_set_one_fails         every cell against one schematic file of the whole set in which
#                             one cell has a device one grid step narrower: that cell alone fails
# The W cases take the widest device of the set, the L cases the longest, each the first one
# alone in its role on its side (the layout script sizes devices per role and side, so the
# layout variant changes that one device): one grid step is the smallest relative change
# there.  The step is a shrink (an enlargement where a shrink would pass the minimum).  One
# step in W is inside the kit's own 1 % tolerance (0.6 % on a 0.84 um device): these cases hold
# scripts/lvs_setup.tcl's tighter W and L tolerance.
# usage: tclsh tests/check_lvs_limits.tcl CELL...   (repo root; prints PASS/FAIL lines)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source study/roles.tcl
set cells [lsort $argv]
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set work [file normalize build/tests/lvs_limits]
file delete -force $work
file mkdir $work
set step $::hamsff::mfg_grid

proc record {name ok detail} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
# A case: BODY returns {ok detail}; an error in it is a failure under the case's name.
proc case {name body} {
    if {[catch {uplevel 1 $body} res]} { record $name 0 "could not run: $res"; return }
    record $name {*}$res
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# {exit code, output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} o opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        regsub {\n?child process exited abnormally$} $o "" o
    }
    return [list $rc $o]
}
proc need {args} { foreach f $args { if {![file exists $f]} { error "missing $f (its build step failed or did not run)" } } }
proc num {v} { return [format %.3f $v] }

# LVS of LAYOUT (extracted netlist) against SCHEMATIC: {matched why}; why is lvs.sh's verdict
# with the report's first property line (what netgen saw).
proc lvs {layout schematic cell tag} {
    global work
    need $layout $schematic
    set rep $work/$tag.rpt
    lassign [run bash scripts/lvs.sh $layout $schematic $cell $rep] rc out
    if {$rc > 1} { error $out }
    set why [string trim $out]
    if {[file exists $rep] && [regexp -line {^\s*(\S+ circuit1: .*delta.*)$} [slurp $rep] -> prop]} { append why ": [string trim $prop]" }
    return [list [expr {$rc == 0}] $why]
}
# A fault must fail on a property error (the devices' sizes), not on something else.
proc caught {res} {
    lassign $res matched why
    return [list [expr {!$matched && [string match "*property errors*" $why]}] $why]
}

# ---- the devices of the schematics ---------------------------------------------------------
# {inst flavour w l} of every device line of a schematic text
proc devices {text} {
    set out {}
    foreach {- i m w l} [regexp -all -inline -line {^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)} $text] {
        lappend out [list $i $m $w $l]
    }
    return $out
}
# Devices alone in their role on their side: {cell inst role side flavour w l}
proc lone_devices {cells} {
    set out {}
    foreach c $cells {
        need cells/$c/$c.spice
        if {![dict exists $::study::roles $c]} { error "$c has no device roles in study/roles.tcl" }
        set devs [devices [slurp cells/$c/$c.spice]]
        dict for {role insts} [dict get $::study::roles $c] {
            foreach side {n p} {
                set mine [lmap d $devs {expr {[lindex $d 0] in $insts && [string index [lindex $d 1] 0] eq $side ? $d : [continue]}}]
                if {[llength $mine] != 1} continue
                lassign [lindex $mine 0] i m w l
                lappend out [list $c $i $role $side $m $w $l]
            }
        }
    }
    return $out
}
# The first device with the largest value of field (5: W, 6: L); ties keep the cell order.
proc extreme {devs field} {
    set best {}
    foreach d $devs { if {$best eq "" || [lindex $d $field] > [lindex $best $field] + 1e-9} { set best $d } }
    if {$best eq ""} { error "no device alone in its role on its side" }
    return $best
}
# One grid step down, or up where down would pass the smallest size the generator draws.
proc stepped {value smallest} {
    global step
    return [num [expr {$value - $step >= $smallest - 1e-9 ? $value - $step : $value + $step}]]
}

# ---- variants ------------------------------------------------------------------------------
# CELL drawn by its layout script with ROLE's SIDE device {flavour W L} into a folder of its
# own, extracted; returns the LVS netlist.
proc layout_variant {cell tag role side spec} {
    global magic work
    need build/cells/$cell/$cell.facts
    set facts [slurp build/cells/$cell/$cell.facts]
    set devs [expr {[dict exists $facts devices] ? [dict get $facts devices] : {}}]
    dict set devs $role $side $spec
    set dir $work/$tag
    lassign [run {*}$magic scripts/build_cell.tcl $cell $dir $devs] rc out
    if {$rc} { error "drawing $cell with $role $side $spec failed: [string range $out end-300 end]" }
    lassign [run {*}$magic scripts/extract.tcl $dir $cell] rc out
    if {$rc} { error "extracting $dir failed: [string range $out end-300 end]" }
    return $dir/${cell}_lvs.spice
}
# CELL's schematic with instance INST's FIELD (w or l) set to VALUE; returns the file.
proc schematic_variant {cell tag inst field value} {
    global work
    set text [slurp cells/$cell/$cell.spice]
    if {![regsub -line "^(X$inst\\s.*\\s$field=)\\S+" $text "\\1$value" text]} { error "no device X$inst with $field= in $cell" }
    set f $work/$tag.spice
    spit $f $text
    return $f
}

set dev_w [set dev_l {}]
if {[catch {
    set lone [lone_devices $cells]
    set dev_w [extreme $lone 5]
    set dev_l [extreme $lone 6]
} err]} {
    foreach n {w_layout w_schematic l_layout l_schematic finger_layout finger_schematic} { record lvs_$n 0 "could not run: $err" }
}

# ---- W and L one grid step off, in the layout only and in the schematic only ---------------
set minimum_w [expr {$::hamsff::rule(contact) + 2 * $::hamsff::rule(diff_enc_licon)}]
foreach {what dev field} [list w $dev_w 5 l $dev_l 6] {
    if {$dev eq ""} continue
    lassign $dev cell inst role side model w l
    set flavour $model
    set smallest [expr {$what eq "w" ? $minimum_w : [dict get $::hamsff::flavours $flavour min_l]}]
    set value [lindex $dev $field]
    set new [stepped $value $smallest]
    set spec [expr {$what eq "w" ? [list $flavour $new $l] : [list $flavour $w $new]}]
    set about "X$inst ($role, $side, the [expr {$what eq "w" ? "widest" : "longest"}] device alone in its role) $what [num $value] -> $new"
    case lvs_${what}_layout_$cell {
        set lay [layout_variant $cell ${what}_layout $role $side $spec]
        lassign [caught [lvs $lay cells/$cell/$cell.spice $cell ${what}_layout]] ok why
        list $ok "layout $about, schematic as it is: $why"
    }
    case lvs_${what}_schematic_$cell {
        set sch [schematic_variant $cell ${what}_schematic $inst $what $new]
        lassign [caught [lvs build/cells/$cell/${cell}_lvs.spice $sch $cell ${what}_schematic]] ok why
        list $ok "schematic $about, layout as built: $why"
    }
}

# ---- one finger more -----------------------------------------------------------------------
if {$dev_w ne ""} {
    set cell [lindex $dev_w 0]
    set inst [lindex $dev_w 1]
    case lvs_finger_layout_$cell {
        set dir $work/finger_layout
        lassign [run {*}$magic scripts/plant_fault.tcl $cell finger $dir] rc out
        if {$rc || ![regexp -line {^plant_fault: finger: (.*)$} $out -> where]} { error "plant finger: [string range $out end-300 end]" }
        lassign [run {*}$magic scripts/extract.tcl $dir $cell] rc out
        if {$rc} { error "extracting $dir failed: [string range $out end-300 end]" }
        lassign [caught [lvs $dir/${cell}_lvs.spice cells/$cell/$cell.spice $cell finger_layout]] ok why
        list $ok "layout $where, schematic as it is: $why"
    }
    case lvs_finger_schematic_$cell {
        set text [slurp cells/$cell/$cell.spice]
        if {![regexp -line "^X$inst\\s(.*)$" $text line rest]} { error "no device X$inst in $cell" }
        set sch $work/finger_schematic.spice
        spit $sch [string map [list $line "$line\nX${inst}F $rest"] $text]
        lassign [caught [lvs build/cells/$cell/${cell}_lvs.spice $sch $cell finger_schematic]] ok why
        list $ok "schematic X$inst written twice (X${inst}F beside it), layout as built: $why"
    }
}

# ---- the unchanged cells pass --------------------------------------------------------------
foreach cell [lsort -unique [lmap d [list $dev_w $dev_l] {expr {$d eq "" ? [continue] : [lindex $d 0]}}]] {
    case lvs_unchanged_$cell {
        lvs build/cells/$cell/${cell}_lvs.spice cells/$cell/$cell.spice $cell unchanged_$cell
    }
}

# ---- one of the set fails, by its name -----------------------------------------------------
# The schematic file of the whole set (as the release's CDL holds every cell), with one cell's
# first device one grid step narrower: the first cell not used above, or the last.
case lvs_set_one_fails {
    if {[llength $cells] < 2} { error "needs two cells or more, given [llength $cells]" }
    set used [lmap d [list $dev_w $dev_l] {lindex $d 0}]
    set victim [lindex $cells end]
    foreach c $cells { if {$c ni $used} { set victim $c; break } }
    set set_text ""
    foreach c $cells {
        need cells/$c/$c.spice
        set text [slurp cells/$c/$c.spice]
        if {$c eq $victim} {
            lassign [lindex [devices $text] 0] inst - w
            set new [stepped $w $minimum_w]
            regsub -line "^(X$inst\\s.*\\sw=)\\S+" $text "\\1$new" text
            set planted "$victim X$inst w [num $w] -> $new"
        }
        append set_text $text \n
    }
    spit $work/set.spice $set_text
    set failed {}; set matched {}; set whys {}
    foreach c $cells {
        lassign [lvs build/cells/$c/${c}_lvs.spice $work/set.spice $c set_$c] ok why
        if {$ok} { lappend matched $c } else { lappend failed $c; lappend whys $why }
    }
    set ok [expr {$failed eq [list $victim] && [string match "*property errors*" [lindex $whys 0]]}]
    list $ok "planted: $planted; failed: [expr {[llength $failed] ? [join $failed {, }] : "none"}] ([join $whys {; }]); matched [llength $matched] of [llength $cells]: [join $matched {, }]"
}
