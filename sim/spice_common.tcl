# Shared by the ngspice decks of the project (sim/, bench/, the tests' own benches): the run
# folder's .spiceinit, the model header of a deck for one corner of the technology table,
# netlist copies, and transients bounded by a count of time points.
proc spice_rundir {dir} {
    file mkdir $dir
    # one thread: ngspice's OpenMP device loading made a 46-device cell's matrix load
    # 20x slower on a busy or 2-core machine (53 s against 2.7 s for the same transient)
    set f [open $dir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
}
proc spice_models {deck corner} {
    lassign [dict get $::hamsff::corners $corner] section temp
    puts $deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    puts $deck ".temp $temp"
}

# A copy of a netlist (PATH) in FILE with the subckt CELL renamed NEW, so that several
# netlists of one cell share a deck (and EXTRA, if given, added before its .ends); returns
# the subckt's port list.
proc spice_renamed_subckt {cell path new file {extra ""}} {
    set f [open $path]; set text [read $f]; close $f
    if {![regsub -line -nocase "^(\\.subckt\\s+)${cell}(\\s)" $text "\\1${new}\\2" text]} { error "no .subckt $cell in $path" }
    if {$extra ne "" && ![regsub -line -nocase "^\\.ends(\\s+${cell})?\\s*$" $text "$extra\n.ends $new" text]} { error "no .ends in $path" }
    regsub -all -line -nocase "^\\.ends\\s+${cell}\\s*$" $text ".ends $new" text
    regexp -line -nocase "^\\.subckt\\s+\\S+\\s+(.*)$" $text -> ports
    set f [open $file w]; puts -nonewline $f $text; close $f
    return [string trim $ports]
}

# A transient bounded by its number of time points, the same on every machine: control lines
# that stop it after N accepted points ("stop after N", an interactive breakpoint that stays
# set, so it is set afresh before each tran), TARGS the tran arguments (numbers or $&
# references), STOP its length in s (a number or a $& reference).  The deck echoes
# "tran_stop TAG t_stop" before the run (a vector made by let lives in the plot that was
# current, so the length is printed while it is in view) and "tran_points TAG n N t_end"
# after it; a run that reached its bound ends the session (the run has failed, nothing after
# it is needed).  spice_tran_faults reads the verdicts from the log.
proc spice_tran_bounded {tag targs stop n} {
    set t "delete all\nstop after $n\necho tran_stop $tag $stop\ntran $targs\n"
    append t "let tran_n = length(time)\nlet tran_t = time\[tran_n-1\]\n"
    append t "echo tran_points $tag \$&tran_n $n \$&tran_t\n"
    append t "if tran_n >= $n\n  quit\nend\n"
    return $t
}
# What went wrong with the bounded transients TAGS of a session LOG: a dict tag -> "" when it
# ran to its end, else why not: "time-point bound reached ...", "no time-point count ..." or
# "transient stopped at t of T".  (A marker is looked for anywhere in a line: ngspice's
# progress output may precede it.)
proc spice_tran_faults {log tags} {
    set stops {}
    foreach {- tag ts} [regexp -all -inline -line {tran_stop (\S+) (\S+)\s*$} $log] { dict set stops $tag $ts }
    set seen {}
    foreach {- tag n lim te} [regexp -all -inline -line {tran_points (\S+) (\S+) (\S+) (\S+)\s*$} $log] {
        dict set seen $tag [list $n $lim $te]
    }
    set res {}
    foreach tag $tags {
        if {![dict exists $seen $tag] || ![dict exists $stops $tag]} {
            dict set res $tag "no time-point count (the session stopped before or in this transient)"
            continue
        }
        lassign [dict get $seen $tag] n lim te
        set ts [dict get $stops $tag]
        if {![string is double -strict $n] || ![string is double -strict $te] || ![string is double -strict $ts]} {
            dict set res $tag "no time-point count (the transient did not run)"
        } elseif {$n >= $lim} {
            dict set res $tag "time-point bound reached: stopped after [expr {int($n)}] time points (bound $lim) at t = [format %.4g $te] of [format %.4g $ts] s"
        } elseif {$te < $ts * (1 - 1e-4)} {
            # (1e-4: the echo prints six digits, and ngspice ends a hair before t_stop)
            dict set res $tag "transient stopped at t = [format %.4g $te] of [format %.4g $ts] s after [expr {int($n)}] time points"
        } else {
            dict set res $tag ""
        }
    }
    return $res
}
