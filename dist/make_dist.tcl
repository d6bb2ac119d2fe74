# The release folder, laid out as the kit lays out a library (libs.ref/<lib>/...):
#   gds/hamsff.gds              every cell in one GDS (KLayout merge of the built cells)
#   lef/hamsff.lef              every cell's LEF macro (the committed lef/ files)
#   lef/hamsff_site.lef         the double-height site hamsff_dh
#   lib/hamsff__<corner>.lib    the committed Liberty, every corner
#   verilog/hamsff.v            functional models (cells/<cell>/<cell>.v)
#   verilog/hamsff__blackbox.v, hamsff__blackbox_pp.v   blackbox stubs (from the descriptions)
#   spice/hamsff.spice          the hand-written netlists, usable as CDL for LVS
#   tcl/hamsff_pdn.tcl          the pdngen hook (docs/integration.md)
#   README.md, integration.md
# usage: tclsh dist/make_dist.tcl OUTDIR CELL...      (repo root, after make views)
# Written into OUTDIR.tmp and renamed into place, so a failed run leaves no half release.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source cells/cells.tcl
set cells [lassign $argv out]
set tmp $out.tmp
file delete -force $tmp
file mkdir {*}[lmap d {gds lef lib verilog spice tcl} {file join $tmp $d}]

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc header {what} { return "$what of the hamsff library ([llength $::cells] cells), made by dist/make_dist.tcl" }

# ---- LEF: the macros of the committed (gate-passed) LEF files, one header ----------------
set lef "# [header {LEF macros}]\nVERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
foreach c $cells {
    set t [slurp lef/$c.lef]
    if {![regexp -indices "\nMACRO $c\n.*?\nEND $c\n" $t idx]} { error "make_dist: lef/$c.lef has no MACRO $c" }
    append lef [string range $t [expr {[lindex $idx 0] + 1}] [lindex $idx 1]] \n
}
append lef "END LIBRARY\n"
spit $tmp/lef/hamsff.lef $lef
file copy lef/hamsff_site.lef $tmp/lef/hamsff_site.lef

# ---- GDS: one layout with every cell -----------------------------------------------------
set gdss [lmap c $cells {file normalize build/cells/$c/$c.gds}]
if {[catch {exec klayout -b -r dist/merge_gds.py -rd out=$tmp/gds/hamsff.gds -rd gds=[join $gdss ,] 2>@1} err]} {
    error "make_dist: GDS merge failed: $err"
}

# ---- Liberty: every committed corner --------------------------------------------------
foreach corner [dict keys $hamsff::liberty_corners] {
    if {![file exists lib/hamsff__$corner.lib]} { error "make_dist: no lib/hamsff__$corner.lib" }
    file copy lib/hamsff__$corner.lib $tmp/lib/
}

# ---- Verilog: models, and blackbox stubs in the kit's two kinds (supplies inside, or ports) --
set models "// [header {Functional models}]\n"
foreach c $cells { append models "\n// ---- $c ----\n" [slurp cells/$c/$c.v] }
spit $tmp/verilog/hamsff.v $models
proc blackbox {cell pp} {
    set ports [expr {$pp ? [hamsff::port_order $cell] : [concat [hamsff::pins_of $cell clock data preset clear] [hamsff::pins_of $cell output]]}]
    set v "(* blackbox *)\nmodule $cell (\n    [join $ports ",\n    "]\n);\n"
    foreach p $ports {
        set dir [expr {$p in {VGND VNB VPB VPWR} || [hamsff::pin_role $cell $p] ne "output" ? "input " : "output"}]
        append v "    $dir $p;\n"
    }
    if {!$pp} { append v "    supply1 VPWR;\n    supply0 VGND;\n    supply1 VPB;\n    supply0 VNB;\n" }
    append v "endmodule\n"
}
foreach {file pp} {hamsff__blackbox.v 0 hamsff__blackbox_pp.v 1} {
    set v "// [header {Blackbox stubs}]\n`default_nettype none\n"
    foreach c $cells { append v "\n// $c: [hamsff::cell_get $c summary]\n" [blackbox $c $pp] }
    spit $tmp/verilog/$file "$v`default_nettype wire\n"
}

# ---- SPICE / CDL: the hand-written netlists -------------------------------------------
set sp "* [header {Transistor netlists (hand-written schematics, usable as CDL for LVS)}]\n"
append sp "* devices are the kit's sky130_fd_pr__* subcircuits\n"
foreach c $cells { append sp "\n" [slurp cells/$c/$c.spice] }
spit $tmp/spice/hamsff.spice $sp

# ---- the pdngen hook, the guide, a short README -------------------------------------------
file copy dist/hamsff_pdn.tcl $tmp/tcl/hamsff_pdn.tcl
file copy docs/integration.md $tmp/integration.md
set rows [join [lmap c $cells {
    format "| `%s` | %s | %s | %s | %s |" $c [hamsff::cell_get $c summary] [hamsff::cell_get $c footprint] \
        [hamsff::cell_get $c kit_peer] [join [hamsff::port_order $c] " "]
}] \n]
set readme [slurp dist/README.md]
set readme [string map [list @CELLS@ $rows @SITE@ $hamsff::site_name @CORNERS@ [join [lmap c [dict keys $hamsff::liberty_corners] {string cat `$c`}] ", "]] $readme]
spit $tmp/README.md $readme

file delete -force $out
file rename $tmp $out
puts "make_dist: $out ([llength $cells] cells)"
