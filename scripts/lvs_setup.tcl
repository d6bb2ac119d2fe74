# netgen setup of the cells' LVS (scripts/lvs.sh): the kit's setup, then the transistors'
# W and L compared within a tenth of a manufacturing grid step on the widest device band.
# Why: the kit's setup allows 1 % (netgen's delta is |a - b| over their mean), and the layout
# generator draws W and L on the 5 nm grid: one step on a 0.52 um nfet is 0.96 %, on a
# 0.84 um pfet 0.59 %, so a device drawn one step off its schematic matched.  A tenth of a
# step on the 0.84 um band (0.06 %) still sees one step on a device, or parallel fingers, up
# to 8 um wide, and lies far above the rounding of the numbers (1e-15).
# Netgen runs this file command by command inside its lvs command (info script is not this
# file; an error is printed and the next command runs): scripts/lvs.sh passes the project's
# folder in HAMSFF_PROJECT and fails on any error reported from this file.  The kit's setup
# sets cells1 and cells2 (the cells of each netlist) in this same scope.
source [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
source [file join $::env(HAMSFF_PROJECT) tech hamsff_tech.tcl]

# (netgen runs this in its own namespace, where hamsff's names are relative and format is
# netgen's own command)
set hamsff_widest [expr {max([lindex $hamsff::ndiff_y 1] - [lindex $hamsff::ndiff_y 0], [lindex $hamsff::pdiff_y 1] - [lindex $hamsff::pdiff_y 0])}]
set hamsff_tol [expr {$hamsff::mfg_grid / 10.0 / $hamsff_widest}]
# every flavour a cell may draw, and the kit's other 1.8 V MOS models (the kit references' LVS)
set hamsff_mos [lsort -unique [concat [lmap fl [dict keys $hamsff::flavours] {string cat sky130_fd_pr__ $fl}] \
    sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_lvt]]
foreach dev $hamsff_mos {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] >= 0} {
            property "-circuit$c $dev" tolerance [list w $hamsff_tol] [list l $hamsff_tol]
        }
    }
}
puts stdout "hamsff: MOS W and L tolerance [::format %.5f $hamsff_tol] (a tenth of a $hamsff::mfg_grid um step on the widest band, [::format %.3f $hamsff_widest] um)"
