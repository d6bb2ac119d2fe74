# Copies SRC to DST only when their contents differ (so DST keeps its time stamp, and what
# depends on it does not re-run), through a temporary file renamed into place.
# usage: tclsh scripts/install_if_changed.tcl SRC DST ?SRC DST ...?
foreach {src dst} $argv {
    if {![file exists $src]} { puts stderr "install: $src does not exist"; exit 1 }
    set h [open $src rb]; set new [read $h]; close $h
    if {[file exists $dst]} {
        set h [open $dst rb]; set old [read $h]; close $h
        if {$old eq $new} continue
    }
    file mkdir [file dirname $dst]
    set tmp $dst.tmp[pid]
    set h [open $tmp wb]; puts -nonewline $h $new; close $h
    file rename -force $tmp $dst
    puts "updated $dst"
}
