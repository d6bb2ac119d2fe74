# Capacitances of extracted netlists: read, summed per net, and the signal-to-signal coupling
# that Magic's extresist moves to the substrate put back from the C-only extraction.
# Pure Tcl: sourced by scripts/extract.tcl (inside Magic) and by the checks.
#
#   parasitics::caps FILE                  {a b fF} of every capacitor of the netlist's C lines
#   parasitics::net_of NODE                the net a node belongs to (R+C sub-node suffixes off)
#   parasitics::is_rail NET                supply, body or substrate net
#   parasitics::net_caps FILE              {netA netB fF} of every capacitor between two nets
#   parasitics::coupling_pairs FILE        dict {netA netB} -> fF between two signal nets
#   parasitics::signal_coupling FILE       fF between two different signal nets, summed
#   parasitics::net_totals FILE            dict net -> fF of every capacitor on it (signal nets)
#   parasitics::rc_with_c_caps C RAW OUT   OUT: the resistor network of RAW with the capacitances of C
#
# Why: extresist turns every coupling capacitor between signal nets into a capacitor from
# each sub-node to the substrate (Magic's issue tracker, "extresist converts coupling
# capacitance to substrate capacitance").  Anti-phase nets (CLK and its inverse, a latch's two
# nodes) then lose their Miller factor: on hamsff__dfxtp_tg_1 the C-only netlist has 3.70 fF
# between signal nets and the raw R+C one 0.001 fF.

namespace eval parasitics {
    # supply, body and substrate nets of Magic's and KLayout-PEX's netlists
    variable rails {VGND VPWR VNB VPB VSUBS sky130_gnd 0 gnd GND}
    # SPICE scale letters of capacitor values, to fF
    variable to_fF {f 1.0 a 1e-3 p 1e3 n 1e6 u 1e9 "" 1e15}
}

proc parasitics::slurp {file} { set h [open $file]; set t [read $h]; close $h; return $t }
# add v to the number at key of the dict in variable var (0 when absent)
proc parasitics::add {var key v} {
    upvar $var d
    dict set d $key [expr {([dict exists $d $key] ? [dict get $d $key] : 0.0) + $v}]
}

# A node name as the netlist writes it, without the escape KLayout-PEX puts before '$'.
proc parasitics::node {name} { return [string map {\\ ""} $name] }

# The net of an R+C sub-node: extresist names the nodes of net N "N.nK" and "N.tK", and
# writes Magic's generated names without their closing '#' (a_71_60# as a_71_60.t0).
proc parasitics::net_of {node} {
    set node [string trimright [node $node] #]
    if {[regexp {^(.*)\.[nt][0-9]+$} $node -> net]} { return $net }
    return $node
}

proc parasitics::is_rail {net} { variable rails; return [expr {$net in $rails}] }

proc parasitics::value_fF {text} {
    variable to_fF
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fapnu]?)F?$} $text -> num unit]} { error "parasitics: not a capacitance: $text" }
    set unit [string tolower $unit]
    if {$unit eq "meg"} { error "parasitics: not a capacitance: $text" }
    return [expr {$num * [dict get $to_fF $unit]}]
}

# Every capacitor of the netlist: {a b fF}, nodes as written (two-terminal C lines only).
proc parasitics::caps {file} {
    set out {}
    foreach line [split [slurp $file] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $w 0]] && [llength $w] == 4} {
            lappend out [list [node [lindex $w 1]] [node [lindex $w 2]] [value_fF [lindex $w 3]]]
        }
    }
    return $out
}

# Every capacitor between two different nets: {netA netB fF} (a capacitor inside a net
# carries nothing).
proc parasitics::net_caps {file} {
    set out {}
    foreach c [caps $file] {
        lassign $c a b v
        set na [net_of $a]; set nb [net_of $b]
        if {$na ne $nb} { lappend out [list $na $nb $v] }
    }
    return $out
}

# dict net -> total fF of the capacitors with one end on the net, signal nets only.
proc parasitics::net_totals {file} {
    set tot {}
    foreach c [net_caps $file] {
        lassign $c na nb v
        foreach n [list $na $nb] { if {![is_rail $n]} { add tot $n $v } }
    }
    return $tot
}

# dict {netA netB} -> fF (names in order) of the capacitors between two signal nets.
proc parasitics::coupling_pairs {file} {
    set pairs {}
    foreach c [net_caps $file] {
        lassign $c na nb v
        if {![is_rail $na] && ![is_rail $nb]} { add pairs [lsort [list $na $nb]] $v }
    }
    return $pairs
}

proc parasitics::signal_coupling {file} { return [tcl::mathop::+ 0.0 {*}[dict values [coupling_pairs $file]]] }

# The nodes of every net in a netlist: dict net -> {node ...}, from its device, resistor and
# capacitor lines.
proc parasitics::nodes_by_net {lines} {
    set nodes {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $w 0] {
            x* { set ns [lrange $w 1 4] }
            r* - c* { set ns [lrange $w 1 2] }
            default continue
        }
        foreach n $ns {
            set net [net_of $n]
            if {![dict exists $nodes $net] || $n ni [dict get $nodes $net]} { dict lappend nodes $net $n }
        }
    }
    return $nodes
}

# The R+C netlist the benches and the Liberty simulate: the resistor network and devices of
# extresist's netlist RAW with the capacitances of the C-only netlist CFILE; written to OUT.
# A capacitor of CFILE from signal net N to a rail is spread over N's sub-nodes in proportion
# to the capacitance extresist gave each; a capacitor between two signal nets joins the two
# nets' heaviest sub-nodes (the trunk: sub-nodes are a few hundred ohm apart, the devices at
# these supplies kilo- to gigaohm).  Every net keeps the total and the coupling the C-only
# extraction gave it (extresist's own totals differ from it by -11 to +38 % per net on
# hamsff__dfxtp_tg_1, pins high, internal nets low).  Returns {nets N couplings N}.
proc parasitics::rc_with_c_caps {cfile raw out} {
    set lines [split [slurp $raw] \n]
    set nodes [nodes_by_net $lines]
    # weight of each sub-node: extresist's capacitance on it to anything outside its net
    set weight {}
    foreach c [caps $raw] {
        lassign $c a b v
        if {[net_of $a] eq [net_of $b]} continue
        add weight $a $v; add weight $b $v
    }
    set share {}; set trunk {}
    dict for {net ns} $nodes {
        if {[is_rail $net]} continue
        set tot 0.0
        foreach n $ns { set tot [expr {$tot + ([dict exists $weight $n] ? [dict get $weight $n] : 0.0)}] }
        foreach n $ns {
            set w [expr {[dict exists $weight $n] ? [dict get $weight $n] : 0.0}]
            if {$tot > 0} { set w [expr {$w / $tot}] } else { set w [expr {1.0 / [llength $ns]}] }
            if {$w > 0} { dict lappend share $net [list $n $w] }
            if {![dict exists $trunk $net] || $w > [lindex [dict get $trunk $net] 1]} { dict set trunk $net [list $n $w] }
        }
    }
    set newcaps {}
    set ncouple 0
    foreach c [net_caps $cfile] {
        lassign $c na nb v
        foreach n [list $na $nb] {
            if {![is_rail $n] && ![dict exists $share $n]} { error "parasitics: net $n of $cfile has no node in $raw" }
        }
        if {[is_rail $na] && [is_rail $nb]} {
            lappend newcaps [list $na $nb $v]
        } elseif {[is_rail $na] || [is_rail $nb]} {
            lassign [expr {[is_rail $na] ? [list $nb $na] : [list $na $nb]}] sig rail
            foreach nw [dict get $share $sig] { lassign $nw n w; lappend newcaps [list $n $rail [expr {$v * $w}]] }
        } else {
            lappend newcaps [list [lindex [dict get $trunk $na] 0] [lindex [dict get $trunk $nb] 0] $v]
            incr ncouple
        }
    }
    set outl {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $w 0]] && [llength $w] == 4} continue
        if {[string match -nocase .ends* $line]} {
            set k 0
            foreach c $newcaps {
                lassign $c a b v
                if {$v == 0} continue
                lappend outl "C$k $a $b [format %.3g $v]f"
                incr k
            }
        }
        lappend outl $line
    }
    set h [open $out w]; puts -nonewline $h [join $outl \n]; close $h
    return [dict create nets [dict size $share] couplings $ncouple]
}
