# Magic batch: read the merged block GDS into DIR (as .mag files) and extract it for LVS.
# usage: magic ... flow/magic_block.tcl DIR GDS TOP
lassign [lrange $argv end-2 end] dir gds top
if {[catch {
    cd $dir
    gds readonly false
    gds read $gds
    load $top -silent
    select top cell
    expand
    writeall force
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $top.lvs.spice
} err]} { puts stderr "magic_block: $::errorInfo"; exit 1 }
quit -noprompt
