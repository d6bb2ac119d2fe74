# The list of figures not yet met (docs/not-yet-met.md) as the checks hold to it.
#
# A row:  | figure | target | measured | bound | checks | command |
#   bound   clauses `QUANTITY OP VALUE` joined by ";" (OP: <= < >= > ==), e.g.
#           `area_ratio <= 1.75` or `pessimistic_res <= 1.5` or `built == no`; each applies to
#           the named results that measure its quantity, and at least one must apply
#   checks  the names of the checks it may excuse, each in backticks, as `make test` prints
#           them ("check_liberty: liberty_acc_setup_hamsff__dfxtp_c2mos_1_tt_025C_0v60");
#           one {a,b,...} group in a name stands for each of its words.
# A check's result carries what it measured (QUANTITY VALUE pairs; VALUE a number, an
# interval LO..HI, or a word).  A failed check passes only when a row names it and every
# clause of the row's bound holds for what was measured (an interval on its far side), on the
# row's side.  A measurement that makes a Liberty file optimistic (`optimistic 1`) is never
# excused.  A row whose named check ran and passed outright, or did not run, is stale: the
# miss is gone, so the row (or the name) must go (nym::finish).
#
# usage in a check script:  source scripts/not_yet_met.tcl; nym::begin check_liberty
#                           nym::record NAME OK DETAIL ?MEASURED?   ...   nym::finish
namespace eval nym {
    variable list_file docs/not-yet-met.md
    variable prefix ""        ;# the check script, as make test prints it before each name
    variable judged {}        ;# name -> {ok excused-row-figure measured}
    variable cache {}
    variable failed 0         ;# results printed here that failed
}

proc nym::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# The rows of TEXT (the list's text; default the file) as dicts: figure target measured bound
# checks command clauses names.
proc nym::rows {{text ""}} {
    variable list_file; variable cache
    if {$text eq ""} {
        if {$cache ne ""} { return $cache }
        if {![file exists $list_file]} { return {} }
        set text [slurp $list_file]
        set cache [rows $text]
        return $cache
    }
    set out {}
    foreach l [split $text \n] {
        if {![string match |* $l] || [regexp {^\|\s*-} $l] || [regexp -nocase {^\|\s*figure\s*\|} $l]} continue
        set cols [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        set r [dict create figure [lindex $cols 0] target [lindex $cols 1] measured [lindex $cols 2] \
            bound [lindex $cols 3] checks [lindex $cols 4] command [lindex $cols 5]]
        dict set r clauses [clauses [lindex $cols 3]]
        dict set r names [names [lindex $cols 4]]
        lappend out $r
    }
    return $out
}
# The list's text without the row of FIGURE (a planted list), or with ROW's bound replaced.
proc nym::without {rows figure} { lmap r $rows {expr {[dict get $r figure] eq $figure ? [continue] : $r}} }
proc nym::with_bound {rows figure clauses} {
    lmap r $rows {expr {[dict get $r figure] eq $figure ? [dict replace $r clauses $clauses] : $r}}
}

# Clauses of a bound: {quantity op value} each; a clause that cannot be read is kept as
# {? text} and holds for nothing.
proc nym::clauses {bound} {
    set out {}
    foreach c [split [string map {` ""} $bound] ";"] {
        set c [string trim $c]
        if {$c eq ""} continue
        if {[regexp {^(\w+)\s*(<=|>=|==|<|>)\s*(\S+)$} $c -> q op v]} { lappend out [list $q $op $v] } else { lappend out [list ? $c] }
    }
    return $out
}
# Check names of a checks cell: every `...`, each {a,b} group expanded.
proc nym::names {cell} {
    set out {}
    foreach {- n} [regexp -all -inline {`([^`]+)`} $cell] { lappend out {*}[expand $n] }
    return $out
}
proc nym::expand {n} {
    if {![regexp {^(.*?)\{([^{}]*)\}(.*)$} $n -> a alts b]} { return [list $n] }
    set out {}
    foreach x [split $alts ,] { lappend out {*}[expand $a[string trim $x]$b] }
    return $out
}

# Does CLAUSE hold for MEASURED (a dict)?  An interval LO..HI holds for <= / < by its HI and
# for >= / > by its LO; == compares words or numbers.
proc nym::holds {clause measured} {
    lassign $clause q op v
    if {$q eq "?" || ![dict exists $measured $q]} { return 0 }
    set m [dict get $measured $q]
    if {$op eq "=="} {
        if {[string is double -strict $m] && [string is double -strict $v]} { return [expr {$m == $v}] }
        return [expr {$m eq $v}]
    }
    if {![string is double -strict $v]} { return 0 }
    if {[regexp {^(\S+)\.\.(\S+)$} $m -> lo hi]} {} else { set lo $m; set hi $m }
    set x [expr {$op in {<= <} ? $hi : $lo}]
    if {$x eq "inf"} { return [expr {$op in {>= >}}] }
    if {![string is double -strict $x]} { return 0 }
    return [expr "\$x $op \$v"]
}
# The clauses of a bound that apply to a result: those on a quantity it measured (a row may
# name results of several figures, each bounded by its own clause); a clause that cannot be
# read applies to every result and holds for none.
proc nym::applying {clauses measured} {
    lmap c $clauses {expr {[lindex $c 0] eq "?" || [dict exists $measured [lindex $c 0]] ? $c : [continue]}}
}
proc nym::clause_text {c} { expr {[lindex $c 0] eq "?" ? [lindex $c 1] : [join $c " "]} }
proc nym::measured_text {m} { join [lmap {q v} $m {format %s=%s $q $v}] " " }

# The verdict of a check: {ok why figure}.  WHY says how a failure was excused or why it
# was not; FIGURE names the row that excused it ("" when none).  ROWS: the list's rows
# (default "-": the file's).
proc nym::verdict {name ok measured {rows -}} {
    variable prefix
    if {$ok} { return [list 1 "" ""] }
    if {$rows eq "-"} { set rows [rows] }
    set full [expr {$prefix eq "" ? $name : "$prefix: $name"}]
    if {[dict exists $measured optimistic] && [dict get $measured optimistic]} {
        return [list 0 "optimistic: a Liberty miss on the optimistic side is never excused" ""]
    }
    set named [lmap r $rows {expr {$full in [dict get $r names] ? $r : [continue]}}]
    if {![llength $named]} { return [list 0 "no row of docs/not-yet-met.md names it" ""] }
    set why {}
    foreach r $named {
        set clauses [applying [dict get $r clauses] $measured]
        set off [lmap c $clauses {expr {[holds $c $measured] ? [continue] : [clause_text $c]}}]
        if {[llength $clauses] && ![llength $off]} {
            return [list 1 "not yet met, within the bound of the row \"[dict get $r figure]\" ([join [lmap c $clauses {clause_text $c}] {; }])" [dict get $r figure]]
        }
        lappend why "the row \"[dict get $r figure]\" names it but [expr {[llength $clauses] ? "its bound [join $off {; }] does not hold" : "states no bound on what it measured"}]"
    }
    return [list 0 [join $why "; "] ""]
}

proc nym::begin {script {file ""}} {
    variable prefix $script; variable judged {}; variable cache {}
    if {$file ne ""} { variable list_file $file }
}
# Print a check's result (PASS/FAIL NAME<tab>DETAIL) judged against the list; MEASURED is
# printed with it.  Returns 1 when it passed (outright or excused).
proc nym::record {name ok detail {measured {}}} {
    variable judged
    lassign [verdict $name $ok $measured] pass why figure
    dict set judged $name [list $ok $figure $measured]
    if {[llength $measured]} { append detail " \[measured [measured_text $measured]\]" }
    if {$why ne ""} { append detail "; $why" }
    if {!$pass} { variable failed; incr failed }
    puts "[expr {$pass ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
    return $pass
}
# A planted result (never counted as this script's own): its verdict against ROWS.
proc nym::planted_verdict {name ok measured rows} { lindex [verdict $name $ok $measured $rows] 0 }

# The end of a check script: planted cases, per row, on the results it excused here:
#  - its bound tightened just past what was measured: each of them must fail;
#  - its bound set to exactly what was measured: each must pass;
#  - the list without the row: each must fail.
# Then the row's names for this script must each have been judged here and excused: a name
# that passed outright or did not run makes the row stale.
proc nym::finish {} {
    variable judged; variable prefix
    set rows [rows]
    foreach r $rows {
        set figure [dict get $r figure]
        set mine [dict filter $judged script {n j} {expr {[lindex $j 1] eq $figure}}]
        if {[dict size $mine]} {
            set past_missed {}; set at_failed {}; set removed_missed {}
            dict for {name j} $mine {
                set measured [lindex $j 2]
                set at {}; set k 0
                foreach c [dict get $r clauses] {
                    lassign [edge $c $measured] cp ca
                    lappend at $ca
                    if {[llength [applying [list $c] $measured]] && [planted_verdict $name 0 $measured [with_bound $rows $figure [lreplace [dict get $r clauses] $k $k $cp]]]} {
                        lappend past_missed "$name ([clause_text $cp])"
                    }
                    incr k
                }
                if {![planted_verdict $name 0 $measured [with_bound $rows $figure $at]]} { lappend at_failed "$name ([join [lmap c $at {clause_text $c}] {; }])" }
                if {[planted_verdict $name 0 $measured [without $rows $figure]]} { lappend removed_missed $name }
            }
            set slug [slug $figure]
            set n [dict size $mine]
            plant_record nym_planted_bound_past_$slug [expr {![llength $past_missed]}] \
                "\"$figure\": each clause tightened just past what was measured, for its $n excused results: [expr {[llength $past_missed] ? "PASSES [join $past_missed {, }]" : "each fails"}]"
            plant_record nym_planted_bound_at_$slug [expr {![llength $at_failed]}] \
                "\"$figure\": the bound set to exactly what was measured: [expr {[llength $at_failed] ? "FAILS [join $at_failed {, }]" : "each of $n passes"}]"
            plant_record nym_planted_row_removed_$slug [expr {![llength $removed_missed]}] \
                "\"$figure\" removed from the list: [expr {[llength $removed_missed] ? "PASSES [join $removed_missed {, }]" : "each of $n fails"}]"
        }
        set stale [stale $r]
        if {[llength $stale]} {
            plant_record nym_row_stale_[slug $figure] 0 "the row \"$figure\" names checks that excuse nothing: [join $stale {, }] (the miss is gone: the name must go)"
        }
    }
    # planted stale rows: one naming a result that passed outright here, one naming a result
    # that did not run
    set outright [lindex [dict keys [dict filter $judged script {n j} {lindex $j 0}]] 0]
    if {$outright ne ""} {
        set s1 [stale [dict create figure planted names [list "$prefix: $outright"]]]
        set s2 [stale [dict create figure planted names [list "$prefix: ${outright}_never_run"]]]
        plant_record nym_planted_stale_rows_caught [expr {[llength $s1] == 1 && [llength $s2] == 1}] \
            "a row naming $outright (passes outright): [expr {[llength $s1] ? [lindex $s1 0] : "NOT stale"}]; a row naming a result that never ran: [expr {[llength $s2] ? [lindex $s2 0] : "NOT stale"}]"
    }
}
# The names of row R for this script that excuse nothing here: each passed outright or did
# not run.
proc nym::stale {r} {
    variable judged; variable prefix
    set out {}
    foreach full [dict get $r names] {
        if {![string match "$prefix: *" $full]} continue
        set name [string range $full [string length "$prefix: "] end]
        if {![dict exists $judged $name]} { lappend out "$name did not run" } elseif {[lindex [dict get $judged $name] 0]} { lappend out "$name passes outright" }
    }
    return $out
}
# A row's figure as a check-name word.
proc nym::slug {figure} { string trim [regsub -all {[^a-z0-9]+} [string tolower $figure] _] _ }
proc nym::plant_record {name ok detail} {
    if {!$ok} { variable failed; incr failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name\t[string map {\n " | " \t " "} $detail]"
    flush stdout
}
# A clause just past what MEASURED gives (must fail) and exactly at it (must pass):
# {past at}.  Past: one part in 10^4 (or 1e-9 absolute) beyond the measured value; a word
# is replaced by another.
proc nym::edge {clause measured} {
    lassign $clause q op v
    if {$q eq "?" || ![dict exists $measured $q]} { return [list $clause $clause] }
    set m [dict get $measured $q]
    if {$op eq "=="} { return [list [list $q == "not_$m"] [list $q == $m]] }
    if {[regexp {^(\S+)\.\.(\S+)$} $m -> lo hi]} {} else { set lo $m; set hi $m }
    set x [expr {$op in {<= <} ? $hi : $lo}]
    if {![string is double -strict $x]} { return [list $clause $clause] }
    set d [expr {max(abs($x) * 1e-4, 1e-9)}]
    switch -- $op {
        <= { return [list [list $q <= [format %.10g [expr {$x - $d}]]] [list $q <= $x]] }
        <  { return [list [list $q < $x] [list $q < [format %.10g [expr {$x + $d}]]]] }
        >= { return [list [list $q >= [format %.10g [expr {$x + $d}]]] [list $q >= $x]] }
        >  { return [list [list $q > $x] [list $q > [format %.10g [expr {$x - $d}]]]] }
    }
}
