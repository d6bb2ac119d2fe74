# The release folder (make dist -> build/dist/hamsff): every file is read by the tool a
# flow reads it with, and every cell is found in every view.
#   OpenROAD reads the kit tech LEF, the site LEF, the cells' LEF and each Liberty: every
#     cell is a master on site hamsff_dh with the LEF size, and a Liberty cell at every corner;
#   Yosys reads each Liberty (-lib) and the blackbox Verilog: every cell is a blackbox module
#     with the ports of its description; Icarus compiles the models;
#   KLayout reads the merged GDS: every cell is there, non-empty, the LEF's size;
#   netgen matches each cell's extracted layout against the release's CDL.
# Planted: a copy of the release missing the last cell's LEF macro and GDS cell must fail the
# LEF and GDS checks for that cell.  Also checks the worked example of docs/integration.md:
# the block's registers mapped by dfflibmap onto the chosen topology only.
# usage: tclsh tests/check_dist.tcl CELL...     (repo root, after make dist; prints PASS/FAIL)
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source tech/hamsff_tech.tcl
source cells/cells.tcl
set cells [lsort $argv]
set dist [file normalize build/dist/hamsff]
set work [file normalize build/tests/dist]
file delete -force $work
file mkdir $work
set pdk $env(PDK_ROOT)/sky130A
set failed 0
proc record {name ok detail} {
    global failed
    if {!$ok} { incr failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name [string map {\n " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run {args} { set rc [catch {exec {*}$args 2>@1} o]; return [list $rc $o] }
proc liberty_files {rel} { return [lsort [glob -nocomplain -directory $rel/lib hamsff__*.lib]] }
proc missing_of {cells found} { return [lmap c $cells {expr {$c in $found ? [continue] : $c}}] }

# ---- each check takes a release folder and returns {ok detail} -----------------------------
proc check_layout {rel} {
    set want [list gds/hamsff.gds lef/hamsff.lef lef/hamsff_site.lef verilog/hamsff.v \
        verilog/hamsff__blackbox.v verilog/hamsff__blackbox_pp.v spice/hamsff.spice tcl/hamsff_pdn.tcl README.md]
    foreach corner [dict keys $::hamsff::liberty_corners] { lappend want lib/hamsff__$corner.lib }
    set miss [lmap f $want {expr {[file exists $rel/$f] && [file size $rel/$f] > 0 ? [continue] : $f}}]
    return [list [expr {![llength $miss]}] "[llength $want] files; missing or empty: [expr {[llength $miss] ? $miss : "none"}]"]
}
# The cells a Liberty file's header says it leaves out: named as not characterised there,
# or excluded by its stated-supply rule (reports/stated_supply.csv).
source [file join [file dirname [info script]] .. scripts stated_supply.tcl]
proc header_left_out {lib cells} {
    set h [open $lib]; set text [read $h 4000]; close $h
    set out {}
    if {[regexp {Not characterised here \(the cell does not work at this corner\): ([^\n]*)\.} $text -> l]} { set out [split [string map {" " ""} $l] ,] }
    if {[regexp {Holds only the cells whose stated lowest supply \([^)]*\) is at or below ([0-9.]+) V} $text -> vdd]} {
        foreach c $cells { set s [stated::supply $c]; if {($s eq "" || $s > $vdd + 1e-9) && $c ni $out} { lappend out $c } }
    }
    return $out
}
# OpenROAD: masters, their site and size; Liberty cells per corner
proc check_openroad {rel cells tag} {
    global work pdk
    set libs [liberty_files $rel]
    set s "read_lef $pdk/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef\n"
    append s "read_lef $rel/lef/hamsff_site.lef\nread_lef $rel/lef/hamsff.lef\n"
    append s "foreach lib \[\$::ord::get_db getLibs\] { foreach m \[\$lib getMasters\] {\n"
    append s "  set st \[\$m getSite\]\n  puts \"HAMSFF master \[\$m getName\] \[expr {\$st eq {NULL} || \$st eq {} ? {none} : \[\$st getName\]}\] \[expr {\[\$m getWidth\]/1000.0}\] \[expr {\[\$m getHeight\]/1000.0}\]\"\n} }\n"
    foreach l $libs {
        append s "read_liberty $l\nforeach c \[get_lib_cells [file rootname [file tail $l]]/*\] { puts \"HAMSFF libcell [file tail $l] \[get_name \$c\]\" }\n"
    }
    set s [string map {"\$::ord::get_db" "\[ord::get_db\]"} $s]
    spit $work/read_$tag.tcl $s
    lassign [run openroad -exit -no_init -threads 1 $work/read_$tag.tcl] rc out
    spit $work/read_$tag.log $out
    set bad {}
    set found {}
    foreach {- m site w h} [regexp -all -inline -line {^HAMSFF master (\S+) (\S+) (\S+) (\S+)$} $out] {
        lappend found $m
        if {$site ne $::hamsff::site_name || abs($h - $::hamsff::cell_height) > 1e-6} { lappend bad "$m on $site ${w}x$h" }
    }
    set miss [missing_of $cells $found]
    set libmiss {}
    foreach l $libs {
        set lc [lmap {- f c} [regexp -all -inline -line {^HAMSFF libcell (\S+) (\S+)$} $out] {expr {$f eq [file tail $l] ? $c : [continue]}}]
        # a cell the file's own header leaves out (it does not work there, or its stated lowest
        # supply is above the file's VDD) is not missing
        set left [header_left_out $l $cells]
        foreach c [missing_of $cells $lc] { if {$c ni $left} { lappend libmiss "[file tail $l]:$c" } }
    }
    set errs [regexp -all -line {^\[ERROR} $out]
    set ok [expr {$rc == 0 && !$errs && ![llength $miss] && ![llength $bad] && ![llength $libmiss] && [llength $libs]}]
    return [list $ok "openroad rc $rc, [llength $found] masters, [llength $libs] Liberty files, errors $errs; cells without a LEF macro: [expr {[llength $miss] ? $miss : "none"}]; off site: [expr {[llength $bad] ? $bad : "none"}]; missing in Liberty: [expr {[llength $libmiss] ? $libmiss : "none"}]"]
}
# Yosys: blackbox modules with the described ports, beside the Liberty
proc check_yosys {rel cells tag} {
    global work
    set s "yosys -import\n"
    foreach l [liberty_files $rel] { append s "read_liberty -lib $l\n" }
    append s "tee -q -o $work/yosys_${tag}_lib.txt select -list =*\n"
    foreach f {hamsff__blackbox.v hamsff__blackbox_pp.v} {
        append s "design -reset\nread_verilog -DUSE_POWER_PINS $rel/verilog/$f\ntee -q -o $work/yosys_${tag}_$f.txt select -list =*\n"
    }
    spit $work/yosys_$tag.tcl $s
    lassign [run yosys -q -c $work/yosys_$tag.tcl] rc out
    set bad {}
    foreach what {lib hamsff__blackbox.v hamsff__blackbox_pp.v} {
        set f $work/yosys_${tag}_$what.txt
        set lines [expr {[file exists $f] ? [split [string trim [slurp $f]] \n] : {}}]
        foreach c $cells {
            if {$c ni $lines} { lappend bad "$what:$c"; continue }
            if {$what eq "lib"} continue
            # the stub's ports as Yosys read them: the description's ports (with supplies in _pp)
            set ports [lsort [lmap l $lines {expr {[string match $c/* $l] ? [string range $l [string length $c/] end] : [continue]}}]]
            set want [expr {$what eq "hamsff__blackbox_pp.v" ? [hamsff::port_order $c] : [hamsff::pins_of $c]}]
            if {$ports ne [lsort $want]} { lappend bad "$what:$c ports $ports" }
        }
    }
    set ok [expr {$rc == 0 && ![llength $bad]}]
    return [list $ok "yosys rc $rc: cells of [llength [liberty_files $rel]] Liberty files, modules and ports of both blackbox stubs; missing or wrong: [expr {[llength $bad] ? $bad : "none"}] [expr {$rc ? [string range $out end-300 end] : ""}]"]
}
proc check_models {rel cells} {
    global work
    set tb "module tb;\n"
    foreach c $cells {
        set conns [lmap p [hamsff::pins_of $c] {string cat ".$p" "()"}]
        append tb "  $c u_$c ([join $conns {, }]);\n"
    }
    append tb "endmodule\n"
    spit $work/tb.v $tb
    lassign [run iverilog -o $work/tb.vvp $rel/verilog/hamsff.v $work/tb.v] rc out
    return [list [expr {$rc == 0}] "iverilog rc $rc: models of [llength $cells] cells elaborated [expr {$rc ? $out : ""}]"]
}
# KLayout: every cell in the merged GDS, non-empty, the LEF's size
proc check_gds {rel cells tag} {
    global work
    spit $work/gds.py "import pya\nly = pya.Layout()\nly.read(gds)\nfor c in ly.each_cell():\n    b = c.bbox()\n    print('HAMSFF gds %s %d %.3f %.3f' % (c.name, 0 if c.is_empty() else 1, b.width() * ly.dbu, b.height() * ly.dbu))\n"
    lassign [run klayout -b -r $work/gds.py -rd gds=$rel/gds/hamsff.gds] rc out
    set lef [expr {[file exists $rel/lef/hamsff.lef] ? [slurp $rel/lef/hamsff.lef] : ""}]
    set found {}; set bad {}
    foreach {- c full w h} [regexp -all -inline -line {^HAMSFF gds (\S+) (\d) (\S+) (\S+)$} $out] {
        lappend found $c
        if {$c ni $cells} continue
        if {!$full} { lappend bad "$c:empty"; continue }
        set i [string first "\nMACRO $c\n" $lef]
        if {$i >= 0 && [regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $lef -> lw lh] && abs($h - $lh) > 0.5} { lappend bad "$c:height $h vs LEF $lh" }
    }
    set miss [missing_of $cells $found]
    set ok [expr {$rc == 0 && ![llength $miss] && ![llength $bad]}]
    return [list $ok "klayout rc $rc, [llength $found] cells; missing: [expr {[llength $miss] ? $miss : "none"}]; bad: [expr {[llength $bad] ? $bad : "none"}]"]
}
# netgen: each cell's extracted layout against the release's CDL
proc check_cdl {rel cells} {
    global work
    set bad {}
    foreach c $cells {
        lassign [run bash scripts/lvs.sh build/cells/$c/${c}_lvs.spice $rel/spice/hamsff.spice $c $work/cdl_$c.rpt] rc out
        if {$rc} { lappend bad "$c: $out" }
    }
    return [list [expr {![llength $bad]}] "netgen LVS of [llength $cells] extracted cells against spice/hamsff.spice; failing: [expr {[llength $bad] ? $bad : "none"}]"]
}

# ---- the release ---------------------------------------------------------------------------
if {![file exists $dist/README.md]} {
    record dist-exists 0 "no release folder $dist (make dist)"
    exit 1
}
lassign [check_layout $dist] ok d;              record dist-files $ok $d
lassign [check_openroad $dist $cells real] ok d; record dist-openroad-reads-lef-and-liberty $ok $d
lassign [check_yosys $dist $cells real] ok d;    record dist-yosys-reads-blackbox-and-liberty $ok $d
lassign [check_models $dist $cells] ok d;        record dist-icarus-compiles-models $ok $d
lassign [check_gds $dist $cells real] ok d;      record dist-klayout-reads-merged-gds $ok $d
lassign [check_cdl $dist $cells] ok d;           record dist-netgen-lvs-against-cdl $ok $d

# ---- planted: a release without the last cell's LEF macro and GDS cell -------------------
set victim [lindex $cells end]
set bad [file join $work planted]
file copy -force $dist $bad
set lef [slurp $bad/lef/hamsff.lef]
regsub "\nMACRO $victim\n.*?\nEND $victim\n" $lef "\n" lef
spit $bad/lef/hamsff.lef $lef
spit $work/drop.py "import pya\nly = pya.Layout()\nly.read(src)\nly.delete_cell(ly.cell(name).cell_index())\nly.write(dst)\n"
run klayout -b -r $work/drop.py -rd src=$dist/gds/hamsff.gds -rd dst=$bad/gds/hamsff.gds -rd name=$victim
lassign [check_openroad $bad $cells planted] ok d
record dist-planted-missing-lef-macro-caught [expr {!$ok && [string match "*without a LEF macro: $victim*" $d]}] $d
lassign [check_gds $bad $cells planted] ok d
record dist-planted-missing-gds-cell-caught [expr {!$ok && [string match "*missing: $victim*" $d]}] $d

# ---- the integration guide's worked example: registers onto one topology --------------------
set r {}
if {[file exists build/flow/results.txt]} {
    foreach l [split [slurp build/flow/results.txt] \n] { if {[regexp {^(\S+) ?(.*)$} $l -> k v]} { dict set r $k $v } }
}
proc mapped_off_topology {mapped topo} {
    set off {}
    dict for {c n} $mapped { if {![string match hamsff__* $c] || [hamsff::cell_get $c topology] ne $topo} { lappend off $c } }
    return $off
}
if {![dict exists $r synth_dfflibmap_cells]} {
    record dist-example-dfflibmap-one-topology 0 "no block run with mapping results (build/flow/results.txt)"
} else {
    set topo [dict get $r map_topology]
    set mapped [dict get $r synth_dfflibmap_cells]
    if {$mapped eq "none"} { set mapped {} }
    set off [mapped_off_topology $mapped $topo]
    record dist-example-dfflibmap-one-topology [expr {[dict size $mapped] && ![llength $off]}] \
        "block registers mapped by dfflibmap: $mapped; chosen topology $topo; off topology: [expr {[llength $off] ? $off : "none"}]"
    # planted: the same synthesis without the dont_use list must map off the topology
    set env(BLOCK_RTL) [file normalize build/flow/block.v]
    set env(HAMSFF_LIB) [dict get $r lib_tt]
    set env(HD_LIB) $pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    set env(BLOCK_NETLIST) $work/planted_syn.v
    set env(HAMSFF_DONT_USE) {}
    run yosys -q -c flow/synth.tcl
    set pm {}
    if {[file exists $work/planted_syn.v]} {
        foreach {- m i} [regexp -all -inline {\n\s*(hamsff__\S+)\s+(\S+)\s*\(} [slurp $work/planted_syn.v]] {
            if {![regexp {^u\d+_\d+$} $i]} { dict incr pm $m }
        }
    }
    set poff [mapped_off_topology $pm $topo]
    record dist-example-planted-no-dont-use-caught [expr {[llength $poff] > 0}] "without -dont_use dfflibmap picked: [expr {[dict size $pm] ? $pm : "nothing"}]; off $topo: [expr {[llength $poff] ? $poff : "none"}]"
}
exit [expr {$failed ? 1 : 0}]
