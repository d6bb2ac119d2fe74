# The reader of the per-cell descriptions: cells/<cell>/<cell>.definition.tcl says what a
# cell is (function, pins and their roles, topology, drive, footprint).  Every consumer
# (layout checks, characteriser, benches, block, reports, tests, planted faults) asks here
# instead of knowing cell names.  Pure Tcl: sourced by tclsh, Magic and OpenROAD alike.
#
#   hamsff::cell_names                all cells, sorted (folders cells/hamsff__*)
#   hamsff::cell_info CELL            the description as a dict (loaded once)
#   hamsff::cell_get CELL KEY ...     one field (dict get on the description)
#   hamsff::pins_of CELL ?ROLE ...?   signal pins in port order, optionally of these roles
#   hamsff::pin_role CELL PIN         clock | data | preset | clear | output
#   hamsff::inactive_level CELL PIN   the logic level at which an async pin does nothing
#   hamsff::port_order CELL           every port in the kit's order (inputs, supplies, outputs)
#
# A description:
#   hamsff::describe hamsff__dfxtp_tg_1 {
#       summary   "positive-edge D flip-flop"
#       topology  tg                  ;# tg | c2mos | nand (the paper's Fig. 2 (a)-(c))
#       drive     1
#       footprint dfxtp               ;# Liberty cell_footprint: cells that may replace each other
#       kit_peer  sky130_fd_sc_hd__dfxtp_1   ;# the kit cell of the same function and drive
#       pins {
#           CLK {role clock edge rising}
#           D   {role data}
#           Q   {role output function IQ}
#       }
#       ff {next_state D clocked_on CLK}  ;# Liberty ff(IQ,IQN) attributes, Liberty syntax
#   }
# Async pins: {role clear active low} or {role preset active low}; an ff with both gives
# clear_preset_var1/2 (IQ/IQN when both are active), as the kit's dfbbp does.

namespace eval hamsff {
    variable cells_dir [file normalize [file dirname [info script]]]
    variable cell_db [dict create]
    variable pin_roles {clock data preset clear output}
    variable required_keys {summary topology drive footprint kit_peer pins ff}
}

proc hamsff::cell_names {} {
    variable cells_dir
    return [lsort [lmap d [glob -nocomplain -type d -directory $cells_dir hamsff__*] {file tail $d}]]
}

# Called by a description file: check it and keep it.
proc hamsff::describe {name body} {
    variable cell_db; variable pin_roles; variable required_keys
    if {[catch {dict size $body}]} { error "description of $name is not a key/value list" }
    foreach k $required_keys {
        if {![dict exists $body $k]} { error "description of $name has no '$k'" }
    }
    dict for {pin p} [dict get $body pins] {
        if {![dict exists $p role] || [dict get $p role] ni $pin_roles} {
            error "description of $name: pin $pin needs a role out of: $pin_roles"
        }
        if {[dict get $p role] in {preset clear} && [dict get $p active] ni {low high}} {
            error "description of $name: async pin $pin needs 'active low|high'"
        }
    }
    if {[llength [dict keys [dict filter [dict get $body pins] script {k v} {expr {[dict get $v role] eq "clock"}}]]] != 1} {
        error "description of $name: exactly one clock pin"
    }
    dict set cell_db $name $body
}

proc hamsff::cell_info {cell} {
    variable cell_db; variable cells_dir
    if {![dict exists $cell_db $cell]} {
        set f [file join $cells_dir $cell $cell.definition.tcl]
        if {![file exists $f]} { error "no description $f" }
        namespace eval :: [list source $f]
        if {![dict exists $cell_db $cell]} { error "$f does not describe $cell" }
    }
    return [dict get $cell_db $cell]
}

proc hamsff::cell_get {cell args} { return [dict get [cell_info $cell] {*}$args] }

proc hamsff::pins_of {cell args} {
    set pins [dict get [cell_info $cell] pins]
    if {![llength $args]} { return [dict keys $pins] }
    return [lmap {p d} $pins {expr {[dict get $d role] in $args ? $p : [continue]}}]
}

proc hamsff::pin_role {cell pin} { return [dict get [cell_info $cell] pins $pin role] }

proc hamsff::inactive_level {cell pin} {
    set d [dict get [cell_info $cell] pins $pin]
    if {[dict get $d role] ni {preset clear}} { error "$cell $pin is not an async pin" }
    return [expr {[dict get $d active] eq "low" ? 1 : 0}]
}

# The kit's port order: inputs as described, then VGND VNB VPB VPWR, then outputs.
proc hamsff::port_order {cell} {
    return [concat [pins_of $cell clock data preset clear] {VGND VNB VPB VPWR} [pins_of $cell output]]
}
