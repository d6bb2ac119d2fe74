# Shared helpers for the hamsff benches (sourced by bench/*.tcl and tests/check_toggle.tcl).
set ::top [file normalize [file join [file dirname [info script]] ..]]
source [file join $::top tech hamsff_tech.tcl]
source [file join $::top sim spice_common.tcl]

namespace eval bench {
    variable kit_spice ""
    # DC and FO4 decks: the tolerances of ../shared/notes/ngspice-benches.md
    variable options ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15"
    # Toggle decks: reltol/abstol/vntol loosened; with the tighter set one ss point at
    # 0.2 V took 21 min (tiny steps after the first clock edge), with this set 25 s.
    variable tran_options ".options method=gear reltol=1e-3 abstol=1e-14 vntol=1e-6 gmin=1e-15"
}
set bench::kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

proc bench::lib_line {corner} {
    lassign [dict get $::hamsff::corners $corner] section temp
    return ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $temp"
}

proc bench::readfile {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc bench::writefile {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Pins of a .subckt in a netlist file, in order.
proc bench::subckt_pins {file name} {
    set text [readfile $file]
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> p]} { error "no .subckt $name in $file" }
    return [string trim $p]
}

# A deck directory with the project's .spiceinit (sim/spice_common.tcl).
proc bench::deckdir {dir} { spice_rundir $dir }

# Wall-time limit of one ngspice session (s): at -40 C below about 0.35 V a toggle period is
# seconds long and one supply point took over 20 minutes; points a session did not reach
# count as not toggling ("session time limit"), so a lowest supply found there is an upper bound.
namespace eval bench { variable session_limit 600 }

# Run ngspice in batch mode in dir on deck; log to deck.log; returns {log seconds}.
proc bench::ngspice {dir deck} {
    set t0 [clock milliseconds]
    catch {exec sh -c "cd '$dir' && timeout $bench::session_limit ngspice -b '$deck' > '[file rootname $deck].log' 2>&1"}
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list [readfile [file join $dir [file rootname $deck].log]] $secs]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames: returns dict name -> list.
proc bench::read_wrdata {file} {
    set h [open $file]
    gets $h header
    set names [string tolower [regexp -all -inline {\S+} $header]]
    set data [regexp -all -inline {\S+} [read $h]]
    close $h
    # rows may be wrapped: read the numbers as one stream, one row per len(names)
    set n [llength $names]
    set rows [expr {[llength $data] / $n}]
    set d {}
    set k 0
    foreach name $names {
        set col {}
        for {set r 0} {$r < $rows} {incr r} { lappend col [lindex $data [expr {$r * $n + $k}]] }
        dict set d $name $col
        incr k
    }
    return $d
}

# Linear interpolation of y(t) at time ts (t ascending).
proc bench::at {t y ts} {
    set n [llength $t]
    set lo 0; set hi [expr {$n - 1}]
    if {$ts <= [lindex $t 0]} { return [lindex $y 0] }
    if {$ts >= [lindex $t end]} { return [lindex $y end] }
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $ts} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $t $lo]; set t1 [lindex $t $hi]
    set y0 [lindex $y $lo]; set y1 [lindex $y $hi]
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($ts - $t0) / ($t1 - $t0)}]
}

# First time in [ta, tb] where y crosses level (dir rise|fall); "" if none.
proc bench::cross {t y level dir ta tb} {
    set n [llength $t]
    set pt ""; set py ""
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $ta} { set pt $ti; set py [lindex $y $i]; continue }
        if {$ti > $tb} break
        set yi [lindex $y $i]
        if {$py ne ""} {
            if {($dir eq "rise" && $py < $level && $yi >= $level) || ($dir eq "fall" && $py > $level && $yi <= $level)} {
                if {$yi == $py} { return $ti }
                return [expr {$pt + ($ti - $pt) * ($level - $py) / ($yi - $py)}]
            }
        }
        set pt $ti; set py $yi
    }
    return ""
}

# Trapezoid integral of y over [ta, tb].
proc bench::integ {t y ta tb} {
    set s 0.0
    set n [llength $t]
    set pt $ta; set py [at $t $y $ta]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti <= $ta} continue
        if {$ti >= $tb} break
        set yi [lindex $y $i]
        set s [expr {$s + 0.5 * ($yi + $py) * ($ti - $pt)}]
        set pt $ti; set py $yi
    }
    set yb [at $t $y $tb]
    return [expr {$s + 0.5 * ($yb + $py) * ($tb - $pt)}]
}
