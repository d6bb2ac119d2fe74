# One corner of the device study: every candidate of CANDFILE applied to every cell (or
# the cells named), in ONE ngspice session with the kit references (hamsff::kit_references,
# from the kit's schematic netlist, as the candidates are schematics), VDD swept
# over study::supplies inside .control (bench/toggle.tcl), after the FO4 session of that
# corner (bench/fo4.tcl).  Writes OUTDIR/<corner>.csv.  With -leak, also the supply
# leakage of every variant at 0.5 V (OUTDIR/<corner>_leak.csv).
# With -extracted the candidates are drawn and extracted (study::extracted_variant, under
# OUTDIR/variants/) and run with the bench's own tolerances beside the kit references
# extracted alike (bench::kit_entries): the figures of reports/topology.md, per candidate.
# usage: tclsh study/run.tcl CANDFILE CORNER OUTDIR ?-leak? ?-extracted? ?-supplies {..}? ?CELL...?
source [file join [file dirname [info script]] study.tcl]

lassign $argv candfile corner outdir
set rest [lrange $argv 3 end]
set leak 0
set extracted 0
set supplies $study::supplies
set cells {}
while {[llength $rest]} {
    set rest [lassign $rest a]
    switch -- $a {
        -leak { set leak 1 }
        -leakonly { set leak 2 }
        -extracted { set extracted 1 }
        -supplies { set rest [lassign $rest supplies] }
        default { lappend cells $a }
    }
}
study::corners
if {$extracted && $leak} { error "-leak runs on schematics only (the extracted cells' leakage: bench/leakage.tcl)" }
if {![llength $cells]} { set cells [dict keys $study::roles] }
set cands [bench::readfile $candfile]
set dir [file normalize [file join $outdir $corner]]
file mkdir $dir
set net [file join $dir variants.spice]
set text ""
set entries {}
set k 0
foreach {cname spec} $cands {
    set cand [study::candidate $spec]
    foreach cell $cells {
        set f [file join $dir v$k.spice]
        if {$extracted} {
            study::extracted_variant $cell $cand $cname [file join [file normalize $outdir] variants $cname $cell] $f
        } else {
            study::variant $cell $cand $cname $f
        }
        append text [bench::readfile $f]
        set pins [bench::subckt_pins $f ${cell}__$cname]
        file delete $f
        set tag "[string map {hamsff__ "" _1 ""} $cell]__$cname"
        lappend entries [list $tag ${cell}__$cname $net $pins $cell $cname]
        incr k
    }
}
bench::writefile $net $text
# like beside like: the kit's flip-flops from its schematic netlist beside schematics, extracted
# beside extracted cells
if {$extracted} {
    set bench::tran_options $study::bench_tran_options
    set kit [bench::kit_entries]
} else {
    set kit [bench::kit_schematic_entries]
}
set all [concat [lmap e $entries {lrange $e 0 3}] $kit]

proc leak_run {corner dir entries vdd} {
    # D held at a fixed level by its own source, CLK low; one rising and one falling edge
    # first so that Q holds D's value (CLK high for 100 us: CLK->Q at 0.5 V tt is about
    # 3 us), supply current averaged over the last 100 us of 400 us.
    bench::deckdir $dir
    set d "* leakage, corner $corner\n[bench::lib_line $corner]\n$bench::tran_options\n.include $bench::kit_spice\n"
    append d ".include [lindex $entries 0 2]\n.param dv=0\n"
    append d "VCK ck 0 PULSE(0 $vdd 100u 100n 100n 100u 1)\nVD dd 0 {dv}\n"
    set vecs {}
    foreach e $entries {
        lassign $e tag sub file pins
        if {![llength $pins]} { set pins [bench::subckt_pins $file $sub] }
        set conn {}
        foreach p $pins {
            switch -- [string toupper $p] {
                CLK { lappend conn ck } D { lappend conn dd } Q { lappend conn q_$tag }
                VGND - VNB { lappend conn 0 }
                default { lappend conn s_$tag }
            }
        }
        append d "VDD_$tag s_$tag 0 $vdd\nX_$tag [join $conn] $sub\n"
        lappend vecs $tag
    }
    append d ".control\n"
    foreach dv [list 0 $vdd] q {0 1} {
        append d "alterparam dv=$dv\nreset\ntran 100n 400u\n"
        foreach tag $vecs { append d "meas tran i_$tag avg i(VDD_$tag) from=300u to=400u\nmeas tran q_$tag find v(q_$tag) at=400u\necho leak $q $tag \$&i_$tag \$&q_$tag\n" }
    }
    append d ".endc\n.end\n"
    bench::writefile [file join $dir leak.sp] $d
    lassign [bench::ngspice $dir leak.sp] log secs
    set res {}
    foreach line [split $log \n] {
        if {[regexp {^leak (\d) (\S+) (\S+) (\S+)} $line -> q tag i v]} { dict set res $tag $q [list [expr {-$i * $vdd}] $v] }
    }
    return $res
}

proc write_leak {corner dir outdir entries kit} {
    set lk [leak_run $corner [file join $dir leak] [concat [lmap e $entries {lrange $e 0 3}] $kit] 0.5]
    set h [open [file join $outdir ${corner}_leak.csv] w]
    puts $h "corner,cand,cell,vdd,leak_q0,leak_q1,q0,q1"
    foreach e [concat $entries [lmap e $kit {concat $e [list {} [lindex $e 1] kit]}]] {
        lassign $e tag sub file pins cell cname
        if {![dict exists $lk $tag]} { puts $h "$corner,$cname,$cell,0.5,,,,"; continue }
        puts $h [join [list $corner $cname $cell 0.5 [lindex [dict get $lk $tag 0] 0] [lindex [dict get $lk $tag 1] 0] \
            [lindex [dict get $lk $tag 0] 1] [lindex [dict get $lk $tag 1] 1]] ,]
    }
    close $h
}
set t0 [clock milliseconds]
if {$leak == 2} { write_leak $corner $dir $outdir $entries $kit; exit }
lassign [bench::fo4_table $corner $supplies [file join $dir fo4]] fo fsecs
# bench/fo4.tcl can measure a negative delay (tt 125 C, 0.25 V: tr = -5.9 us, the crossing
# of another edge); such a point takes the geometric mean of its valid neighbours' delays.
foreach v $supplies {
    if {[lindex [dict get $fo $v] 0] > 0} continue
    set i [lsearch -exact $supplies $v]
    set nb {}
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {$j >= 0 && $j < [llength $supplies] && [lindex [dict get $fo [lindex $supplies $j]] 0] > 0} { lappend nb [lindex [dict get $fo [lindex $supplies $j]] 0] }
    }
    if {![llength $nb]} { error "FO4 at $corner $v V: [dict get $fo $v]" }
    dict set fo $v [list [expr {exp(([tcl::mathop::+ {*}[lmap d $nb {expr {log($d)}}]]) / [llength $nb])}] "interpolated (measured [lindex [dict get $fo $v] 0])"]
    puts "$corner: FO4 at $v V [lindex [dict get $fo $v] 1]"
}
set points [lmap v $supplies {list $v [expr {$bench::per_fo4 * [lindex [dict get $fo $v] 0]}]}]
# One toggle session per candidate (a session holding every candidate runs many times
# slower: all flip-flops share the time step); every session of the corner uses the same
# FO4 table, so the same clock at each VDD.  The kit references run in the first one.
set h [open [file join $outdir $corner.csv] w]
puts $h "corner,cand,cell,vdd,period,toggles,tcq_rise,tcq_fall,energy,reason"
set first 1
set tsecs 0
foreach cname [dict keys $cands] {
    set group [lsearch -all -inline -index 5 -exact $entries $cname]
    if {$first} { set group [concat $group [lmap e $kit {concat $e [list {} [lindex $e 1] kit]}]] }
    set first 0
    lassign [bench::toggle_run $corner [file join $dir run_$cname] [lmap e $group {lrange $e 0 3}] $points] res secs
    set tsecs [expr {$tsecs + $secs}]
    foreach v $supplies {
        foreach e $group {
            lassign $e tag sub file pins cell cn
            # a point whose simulation stopped has no clock-to-Q or energy
            set r [dict merge {tcq_rise "" tcq_fall "" energy ""} [dict get $res $v $tag]]
            puts $h [join [list $corner $cn $cell $v [dict get $r period] [dict get $r toggles] \
                [dict get $r tcq_rise] [dict get $r tcq_fall] [dict get $r energy] "\"[dict get $r reason]\""] ,]
        }
    }
    flush $h
    puts "$corner: $cname ${secs}s"
}
close $h
set secs $tsecs
if {$leak} { write_leak $corner $dir $outdir $entries $kit }
puts "$corner: fo4 ${fsecs}s, toggle ${secs}s, [llength $all] flip-flops, [llength $supplies] supplies, total [expr {([clock milliseconds] - $t0) / 1000}]s"
