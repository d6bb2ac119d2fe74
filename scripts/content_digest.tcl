# Reports by content: a committed report whose build is expensive (the toggle bench, the
# mismatch run, the device table) is stale when the digest of what it is made from differs
# from the one reports/manifest.txt records for it; never by file time (every file of a
# fresh clone is newer than its reports).
# usage: tclsh scripts/content_digest.tcl fresh|record NAME ?-tech VAR ...? ?-ngspice? FILE...
#   fresh    exit 0 when NAME's recorded digest is today's; else print which inputs changed, exit 1
#   record   write today's digest for NAME into reports/manifest.txt (rewritten only on a change)
#   -tech VAR  a fact of tech/hamsff_tech.tcl the report reads (hamsff::VAR), by value
#   -ngspice   the ngspice version
# Run from the repository root.  Inputs are named by their paths relative to it.
set manifest reports/manifest.txt
proc usage {} { puts stderr "usage: tclsh scripts/content_digest.tcl fresh|record NAME ?-tech VAR ...? ?-ngspice? FILE..."; exit 2 }
set argv [lassign $argv mode name]
if {$mode ni {fresh record} || $name eq ""} usage
source tech/hamsff_tech.tcl
source scripts/digest.tcl
# each part by the first 16 hex digits of its SHA-256 (they name what changed)
proc sha {text} { return [string range [digest::sha_text $text] 0 15] }
set parts [dict create]
while {[llength $argv]} {
    set argv [lassign $argv a]
    switch -- $a {
        -tech {
            set argv [lassign $argv var]
            if {![info exists ::hamsff::$var]} { puts stderr "content_digest: tech/hamsff_tech.tcl has no hamsff::$var"; exit 2 }
            dict set parts tech:$var [sha [set ::hamsff::$var]]
        }
        -ngspice { dict set parts ngspice [sha [digest::ngspice_version]] }
        default {
            if {![file isfile $a]} { puts stderr "content_digest: $name: no input $a"; exit 2 }
            dict set parts $a [string range [digest::sha_file $a] 0 15]
        }
    }
}
set digest [sha $parts]
set lines {}
set old ""
if {[file exists $manifest]} {
    set h [open $manifest]
    foreach line [split [string trimright [read $h] \n] \n] {
        if {[lindex $line 0] eq $name} { set old $line } else { lappend lines $line }
    }
    close $h
}
if {$mode eq "fresh"} {
    if {$old ne "" && [lindex $old 1] eq $digest} { exit 0 }
    if {$old eq ""} { puts "$name: no digest recorded in $manifest"; exit 1 }
    set was [lindex $old 2]
    set changed [lmap {k v} $parts {expr {[dict exists $was $k] && [dict get $was $k] eq $v ? [continue] : $k}}]
    foreach k [dict keys $was] { if {![dict exists $parts $k]} { lappend changed "$k (gone)" } }
    puts "$name: stale, changed: [join $changed {, }]"
    exit 1
}
set new [list $name $digest $parts]
if {$new eq $old} exit
set head "# Reports by content (scripts/content_digest.tcl): per report, the digest of its inputs when it was made."
set lines [lsort [lsearch -all -inline -not -glob [concat $lines [list $new]] "#*"]]
set h [open $manifest.tmp w]
puts $h $head
foreach line $lines { puts $h $line }
close $h
file rename -force $manifest.tmp $manifest
