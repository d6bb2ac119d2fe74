# A small Liberty reader in Tcl (for tests/check_liberty.tcl): groups, attributes and
# tables.  It reads the whole syntax the hamsff files use and the kit's (comments, quoted
# strings, line continuations, complex attributes) and raises an error naming the line on
# anything else: unbalanced braces, a statement without ';', an unknown token.
#
#   lib_parse TEXT      -> a group: {type NAME args ARGS attrs {name value ...} groups {group ...}}
#   lib_find GROUP TYPE -> the subgroups of that type (one level down)
#   lib_attr GROUP NAME -> an attribute's value ("" when absent)
#   lib_table GROUP     -> {index_1 index_2 values} as numbers (values a list of rows)
namespace eval libr {}
proc libr::tokens {text} {
    # strip comments, join continued lines
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set toks {}
    set line 1
    set n [string length $text]
    set i 0
    while {$i < $n} {
        set ch [string index $text $i]
        if {$ch eq "\n"} { incr line; incr i; continue }
        if {[string is space $ch]} { incr i; continue }
        if {$ch eq "\""} {
            set j [string first "\"" $text [expr {$i + 1}]]
            if {$j < 0} { error "line $line: unterminated string" }
            lappend toks [list S [string range $text [expr {$i+1}] [expr {$j-1}]] $line]
            set i [expr {$j + 1}]
            continue
        }
        if {$ch in {( ) \{ \} : ; ,}} { lappend toks [list $ch $ch $line]; incr i; continue }
        if {[regexp -start $i -indices {\A[-A-Za-z0-9_.+!'&|*^\[\]]+} $text m]} {
            lappend toks [list W [string range $text {*}$m] $line]
            set i [expr {[lindex $m 1] + 1}]
            continue
        }
        error "line $line: unexpected character '$ch'"
    }
    return $toks
}
proc libr::parse_group {toksVar posVar} {
    upvar $toksVar toks $posVar pos
    set attrs {}; set groups {}
    while {1} {
        set t [lindex $toks $pos]
        if {$t eq ""} { error "end of file inside a group" }
        lassign $t k v line
        if {$k eq "\}"} { incr pos; return [list $attrs $groups] }
        if {$k ne "W"} { error "line $line: expected a name, got '$v'" }
        set name $v; incr pos
        lassign [lindex $toks $pos] k2 v2 l2
        if {$k2 eq ":"} {
            incr pos
            set val {}
            while {[lindex $toks $pos 0] ni {; \}} && $pos < [llength $toks]} { lappend val [lindex $toks $pos 1]; incr pos }
            if {[lindex $toks $pos 0] ne ";"} { error "line $l2: attribute $name without ';'" }
            incr pos
            lappend attrs $name [join $val " "]
        } elseif {$k2 eq "("} {
            incr pos
            set args {}
            while {[lindex $toks $pos 0] ne ")"} {
                if {$pos >= [llength $toks]} { error "line $l2: unclosed (" }
                if {[lindex $toks $pos 0] ne ","} { lappend args [lindex $toks $pos 1] }
                incr pos
            }
            incr pos
            set nk [lindex $toks $pos 0]
            if {$nk eq "\{"} {
                incr pos
                lassign [parse_group toks pos] a g
                lappend groups [dict create type $name args $args attrs $a groups $g]
            } elseif {$nk eq ";"} {
                incr pos
                lappend attrs $name $args
            } else {
                error "line $l2: $name (...) followed by '[lindex $toks $pos 1]'"
            }
        } else {
            error "line $l2: '$name' followed by '$v2'"
        }
    }
}
proc libr::lib_parse {text} {
    set toks [tokens $text]
    set pos 0
    lassign [lindex $toks 0] k v line
    if {$v ne "library"} { error "line $line: the file does not start with library (...)" }
    set toks [concat [list {W root 0} {( ( 0} {) ) 0} [list \{ \{ 0]] $toks [list [list \} \} 0]]]
    set pos 4
    lassign [parse_group toks pos] a g
    if {$pos != [llength $toks]} { error "text after the library group" }
    if {[llength $g] != 1} { error "not one library group" }
    return [lindex $g 0]
}
proc libr::lib_find {grp type} { lmap g [dict get $grp groups] {expr {[dict get $g type] eq $type ? $g : [continue]}} }
proc libr::lib_attr {grp name} { set a [dict get $grp attrs]; expr {[dict exists $a $name] ? [dict get $a $name] : ""} }
proc libr::nums {s} { regexp -all -inline {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?} $s }
proc libr::lib_table {grp} {
    set a [dict get $grp attrs]
    set i1 [expr {[dict exists $a index_1] ? [nums [dict get $a index_1]] : {}}]
    set i2 [expr {[dict exists $a index_2] ? [nums [dict get $a index_2]] : {}}]
    set rows [lmap r [dict get $a values] {nums $r}]
    return [list $i1 $i2 $rows]
}
