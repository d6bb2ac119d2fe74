# hamsff pdngen hook (OpenROAD): source it just before `pdngen`.
#
# Why: with rows of a double-height site in the block (hamsff_dh, 5.44 um), pdngen's
# -followpins takes each rail's net from the row orientation of the tallest rows, so every
# rail in the middle of a double row comes out VPWR where the hd rows and the hamsff cells
# need VGND: a supply short that detailed_route and check_placement do not report.
# What: the rows of every site taller than the block's shortest row site are removed,
# and put back, unchanged, as soon as pdngen returns (a Tcl trace on pdngen), so one
# `source` before pdngen is all a flow needs:
#   OpenROAD-flow-scripts:  export PRE_PDN_TCL = <release>/tcl/hamsff_pdn.tcl
#   LibreLane:              a PDN config (FP_PDN_CFG) that sources the default one and then this file
#   plain OpenROAD:         source <release>/tcl/hamsff_pdn.tcl ; pdngen
# hamsff_pdn::restore_rows may also be called by hand (POST_PDN_TCL); it does nothing twice.
namespace eval hamsff_pdn {
    variable saved {}
}

proc hamsff_pdn::row_height {row} { return [[$row getSite] getHeight] }

proc hamsff_pdn::remove_rows {} {
    variable saved
    set block [ord::get_db_block]
    set rows [$block getRows]
    if {![llength $rows]} { return 0 }
    set h0 [tcl::mathfunc::min {*}[lmap r $rows {row_height $r}]]
    foreach row $rows {
        if {[row_height $row] <= $h0} continue
        lappend saved [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
    puts "hamsff_pdn: [llength $saved] multi-height rows set aside for pdngen"
    return [llength $saved]
}

proc hamsff_pdn::restore_rows {args} {
    variable saved
    catch {trace remove execution pdngen leave hamsff_pdn::restore_rows}
    if {![llength $saved]} return
    set block [ord::get_db_block]
    foreach r $saved {
        lassign $r name site x y orient dir count spacing
        odb::dbRow_create $block $name $site $x $y $orient $dir $count $spacing
    }
    puts "hamsff_pdn: [llength $saved] multi-height rows restored after pdngen"
    set saved {}
}

if {[hamsff_pdn::remove_rows]} {
    trace add execution pdngen leave hamsff_pdn::restore_rows
}
