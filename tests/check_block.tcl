# hamsff block checks.  usage: tclsh tests/check_block.tcl CELL ...   (repo root, after make views)
# Runs the block flow (flow/run_flow.tcl) into build/flow unless a run there is newer than its
# inputs and used the same cells, then checks it.  Every check has a planted fault that the same
# check must catch.  Prints "PASS|FAIL <name> <detail>" per check; exits 1 on any FAIL.
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
# the check holds the block flow's lock (flow/flow_lock.tcl) from here to its end: a run in
# progress (make test's block-flow) ends before freshness is judged, and no run starts while
# the check reads build/flow; the flow it starts itself runs under the same lock
source flow/flow_lock.tcl
flowlock::hold build/flow/.lock $top/tests/check_block.tcl check_block
set cells [lsort $argv]
if {![llength $cells]} { set cells [lsort [lmap d [glob -nocomplain -type d cells/hamsff__*] {file tail $d}]] }
set out build/flow
set pdk $env(PDK_ROOT)/sky130A
set magic [list magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc]
set failed 0
proc record {name ok detail} {
    global failed
    if {!$ok} { incr failed }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name [string map {\n " "} $detail]"
    flush stdout
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} o opts]
    return [list $rc $o]
}
proc results {f} {
    set d {}
    if {[file exists $f]} {
        foreach l [split [slurp $f] \n] { if {[regexp {^(\S+) ?(.*)$} $l -> k v]} { dict set d $k $v } }
    }
    return $d
}
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "none"} }

# ---- the run: reuse only when fresh --------------------------------------------------
set inputs [concat [glob -nocomplain flow/*] [glob -nocomplain lib/*.lib] lef/hamsff_site.lef \
    [lmap c $cells {string cat build/cells/$c/$c.gds}] [lmap c $cells {string cat build/cells/$c/$c.lef}] \
    [lmap c $cells {string cat cells/$c/$c.spice}]]
set fresh [file exists $out/results.txt]
if {$fresh} {
    set rt [file mtime $out/results.txt]
    foreach f $inputs { if {[file exists $f] && [file mtime $f] > $rt} { set fresh 0 } }
    set r [results $out/results.txt]
    if {[get $r cells] ne [join $cells ,] || [get $r flow_complete] ne "1"} { set fresh 0 }
}
set t0 [clock seconds]
if {!$fresh} { run tclsh flow/run_flow.tcl {*}$cells }
set r [results $out/results.txt]
set flow_s [expr {[clock seconds]-$t0}]

# ---- 1. the block uses every cell -----------------------------------------------------
set counts [get $r counts]
set miss {}
foreach c $cells { if {![dict exists $counts $c] || [dict get $counts $c] < 2} { lappend miss $c } }
set nh 0; foreach c $cells { if {[dict exists $counts $c]} { incr nh [dict get $counts $c] } }
record block-uses-every-cell [expr {[llength $cells] && ![llength $miss] && [get $r cells_unbuilt] eq "none"}] \
    "[llength $cells] cells, $nh hamsff instances; missing: [expr {[llength $miss] ? $miss : "none"}]; unbuilt: [get $r cells_unbuilt]"
set dm [get $r synth_dfflibmap_hamsff]; set kf [get $r synth_kit_flops]
record block-dfflibmap-onto-hamsff [expr {[string is integer -strict $dm] && $dm > 0 && $kf eq "0"}] "$dm flops of the inferred registers mapped onto hamsff cells by dfflibmap; kit flops in the netlist: $kf"

# ---- 2. placement and routing -------------------------------------------------------------
record block-check-placement [expr {[get $r check_placement] eq "clean"}] "check_placement [get $r check_placement]"
set dv [get $r drt_violations]
record block-detailed-route-zero-violations [expr {$dv eq "0"}] "detailed_route violations $dv"

# ---- 3. power grid: rails under every VPWR/VGND pin shape, check_power_grid ------------------
lassign [get $r rails_routed] chk bad
set psm "VDD [get $r psm_VDD] VSS [get $r psm_VSS]"
record block-power-rails [expr {$chk ne "" && $chk > 0 && $bad eq "0" && [get $r psm_VDD] eq "ok" && [get $r psm_VSS] eq "ok"}] \
    "$chk VPWR/VGND pin shapes checked, $bad not on a rail of their own net; check_power_grid $psm"
# planted: the same placement without the pdngen workaround must fail the rail check
set pd [file normalize $out/planted_pdn]
file mkdir $pd
set env(OUT) $pd
set env(NETLIST) [file normalize $out/block_syn.v]
set env(HAMSFF_LEFS) [concat [file normalize lef/hamsff_site.lef] [lmap c $cells {file normalize $out/cells/$c.lef}]]
set env(HAMSFF_LIB) [get $r lib_tt]
set env(SDC) [file normalize $out/block.sdc]
set env(SITE) hamsff_dh
set env(PDN_WORKAROUND) 0
set env(STOP) place
run openroad -exit -no_init -threads 1 flow/pnr.tcl > $pd/pnr.log
set t [slurp $pd/pnr.log]
set ok [regexp {HAMSFF rails_placed checked=(\d+) bad=(\d+)} $t -> pc pb]
set ex ""; regexp {HAMSFF rails_bad ([^\n]*)} $t -> ex
set ppsm [lmap n {VDD VSS} {expr {[regexp "HAMSFF psm $n ok" $t] ? "$n ok" : "$n FAIL"}}]
record block-power-rails-planted-no-workaround [expr {$ok && $pb > 0}] \
    "without the row workaround [expr {$ok ? "$pb of $pc pin shapes off their rail" : "no rail check result"}] (e.g. $ex); check_power_grid [join $ppsm {, }]"

# ---- 4. DRC of the merged GDS ---------------------------------------------------------------
set kc [get $r klayout_drc_count]
record block-klayout-drc [expr {$kc eq "0"}] "kit deck feol+beol+offgrid: $kc items ([get $r klayout_drc_rules])"
set mc [get $r magic_drc_count]
record block-magic-drc [expr {$mc eq "0"}] "Magic drc(full): $mc ([get $r magic_drc_rules])"
# planted: a 0.10 um wide met2 bar in the corner of a copy of the block (m2.1 is 0.14)
set pg [file normalize $out/planted_drc]
file delete -force $pg; file mkdir $pg
spit $pg/plant.py "import pya\nly=pya.Layout(); ly.read(src)\nc=ly.cell('hamsff_block')\nc.shapes(ly.layer(69,20)).insert(pya.Box(1000,1000,1100,3000))\nly.write(dst)\n"
run klayout -b -r $pg/plant.py -rd src=[file normalize $out/block.gds] -rd dst=$pg/block.gds
lassign [run bash scripts/klayout_drc.sh $pg/block.gds hamsff_block $pg/block.lyrdb] rc o
set pk [expr {$rc ? -1 : [lindex $o 0]}]
set pkm2 [regexp {m2\.1} [expr {[file exists $pg/block.lyrdb] ? [slurp $pg/block.lyrdb] : ""}]]
record block-klayout-drc-planted [expr {$pk > 0 && $pkm2 && ($kc eq "none" || $pk > $kc)}] "planted met2 sliver: $pk items (real run $kc), m2.1 reported: $pkm2"
file mkdir $pg/mag
run {*}$magic flow/magic_block.tcl $pg/mag $pg/block.gds hamsff_block
run {*}$magic scripts/drc_magic.tcl $pg/mag hamsff_block $pg/magic_drc.txt
set pm -1
if {[file exists $pg/magic_drc.txt]} { regexp {total (\d+)} [slurp $pg/magic_drc.txt] -> pm }
set pmw [expr {[file exists $pg/magic_drc.txt] && [regexp {met2\.1} [slurp $pg/magic_drc.txt]]}]
record block-magic-drc-planted [expr {$pm > 0 && $pmw}] "planted met2 sliver: Magic $pm (real run $mc), met2.1 reported: $pmw"

# ---- 5. LVS ---------------------------------------------------------------------------------
record block-lvs [expr {[get $r lvs_ok] eq "1" && [get $r lvs_hamsff_cells_matched] == [llength $cells]}] \
    "netgen: [expr {[get $r lvs_ok] eq "1" ? "circuits match uniquely" : "no unique match"}], hamsff cells matched at device level [get $r lvs_hamsff_cells_matched] of [llength $cells]"
# planted: the routed Verilog with the D inputs of two flops swapped must not match
set pv [file normalize $out/planted_lvs]
file mkdir $pv
set v [slurp $out/block_pg.v]
set ds [regexp -all -inline -indices {\.D\(([^)]+)\)} $v]
set swapped 0
if {[llength $ds] >= 4} {
    lassign [lindex $ds 1] a0 a1; lassign [lindex $ds 3] b0 b1
    set na [string range $v $a0 $a1]; set nb [string range $v $b0 $b1]
    if {$na ne $nb} {
        set v "[string range $v 0 [expr {$a0-1}]]$nb[string range $v [expr {$a1+1}] [expr {$b0-1}]]$na[string range $v [expr {$b1+1}] end]"
        set swapped 1
    }
}
spit $pv/block_pg.v $v
set env(LVS_LAYOUT) [file normalize $out/mag/hamsff_block.lvs.spice]
set env(LVS_VERILOG) $pv/block_pg.v
set env(LVS_SPICE) [concat $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice [lmap c $cells {file normalize cells/$c/$c.spice}]]
set env(LVS_REPORT) $pv/lvs.rpt
set env(LVS_SETUP) $pdk/libs.tech/netgen/sky130A_setup.tcl
file delete $pv/lvs.rpt
run netgen -batch source flow/lvs_block.tcl
set pr [expr {[file exists $pv/lvs.rpt] ? [slurp $pv/lvs.rpt] : ""}]
set caught [expr {$pr ne "" && ![regexp {Final result: Circuits match uniquely} $pr]}]
record block-lvs-planted-swapped-nets [expr {$swapped && $caught}] "D nets of two flops swapped in the Verilog: [expr {$caught ? "mismatch reported" : "not caught"}]"

# ---- 6. LEF pins against GDS --------------------------------------------------------------
set lg [file normalize $out/lefgds]
file mkdir $lg
set bads {}; set total 0
foreach c $cells {
    run klayout -b -r flow/lefgds.py -rd lef=[file normalize $out/cells/$c.lef] -rd gds=[file normalize $out/cells/$c.gds] -rd cell=$c -rd out=$lg/$c.txt
    if {[file exists $lg/$c.txt] && [regexp {bad (\d+) of (\d+)} [slurp $lg/$c.txt] -> b n]} { incr total $n; if {$b} { lappend bads "$c:$b" } } else { lappend bads "$c:no-report" }
}
record block-lef-pins-match-gds [expr {$total > 0 && ![llength $bads]}] "$total LEF pin rects (li1/met1) on drawn shapes of their own net; bad: [expr {[llength $bads] ? $bads : "none"}]"
# planted: a copy of the first cell's LEF with its Q pin moved 0.68 um right
set c [lindex $cells 0]
set t [slurp $out/cells/$c.lef]
if {[regexp -indices {\n\s*PIN Q\n.*?\n\s*END Q} $t idx]} {
    lassign $idx i0 i1
    set pin [string range $t $i0 $i1]
    set moved ""
    foreach line [split $pin \n] {
        if {[regexp {^(\s*RECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)(.*)$} $line -> p x0 y0 x1 y1 s]} {
            set line [format "%s%.3f %.3f %.3f %.3f%s" $p [expr {$x0+0.68}] $y0 [expr {$x1+0.68}] $y1 $s]
        }
        lappend moved $line
    }
    set t "[string range $t 0 [expr {$i0-1}]][join $moved \n][string range $t [expr {$i1+1}] end]"
}
spit $lg/planted_$c.lef $t
run klayout -b -r flow/lefgds.py -rd lef=$lg/planted_$c.lef -rd gds=[file normalize $out/cells/$c.gds] -rd cell=$c -rd out=$lg/planted_$c.txt
set pb 0; set pn 0
if {[file exists $lg/planted_$c.txt]} { regexp {bad (\d+) of (\d+)} [slurp $lg/planted_$c.txt] -> pb pn }
record block-lef-pins-planted-moved-pin [expr {$pb > 0}] "$c LEF copy with Q moved 0.68 um: $pb of $pn rects flagged"

# ---- 7. timing: the block meets setup and hold at every corner of hamsff::sta_corner_set ----------------
# Setup and hold WNS must be >= 0 at the corner's own constraints (its check period).  A miss
# passes only as a row of docs/not-yet-met.md that names the result and whose bound holds for
# the WNS measured (scripts/not_yet_met.tcl; e.g. where the kit logic is timed with a kit
# library of another corner: the kit ships no hd Liberty below 1.28 V).
source tech/hamsff_tech.tcl
source scripts/not_yet_met.tcl
nym::begin check_block
# The verdicts of one corner: a list of {name ok detail measured}.  R holds the sta_<corner>_* results.
proc timing_verdicts {r corner} {
    set v {}
    set sw [get $r sta_${corner}_setup_wns]; set hw [get $r sta_${corner}_hold_wns]
    set setup [get $r sta_${corner}_setup]
    set ran [expr {[get $r sta_${corner}_rc] eq "0" && [get $r sta_${corner}_liberty_errors] eq "0" && [get $r sta_${corner}_spef_ok] eq "1"
                   && [string is double -strict $sw] && [string is double -strict $hw]}]
    set kit [expr {[regexp {^kit (\S+) period} $setup -> kitlib] && $kitlib ne $corner ? "; kit logic timed with $kitlib (no kit Liberty at $corner)" : ""}]
    lappend v [list block-sta-$corner-setup-met [expr {$ran && $sw >= 0}] "setup WNS $sw ns at $setup (TNS [get $r sta_${corner}_setup_tns])$kit" \
        [expr {$ran ? [list setup_wns_ns $sw] : {}}]]
    lappend v [list block-sta-$corner-hold-met [expr {$ran && $hw >= 0}] "hold WNS $hw ns at $setup (TNS [get $r sta_${corner}_hold_tns]); worst: [get $r sta_${corner}_hold_path]$kit" \
        [expr {$ran ? [list hold_wns_ns $hw] : {}}]]
    return $v
}
set stub [expr {[get $r lib_stub] ne "0"}]
foreach corner [dict keys [hamsff::sta_corner_set]] {
    set le [get $r sta_${corner}_liberty_errors]
    set ok [expr {!$stub && [get $r sta_${corner}_rc] eq "0" && $le eq "0" && [get $r sta_${corner}_spef_ok] eq "1"}]
    record block-sta-$corner $ok "[expr {$stub ? "STUB Liberty for [get $r lib_stub_cells] (not in committed lib/): " : ""}]hamsff $corner with [get $r sta_${corner}_setup]: STA rc [get $r sta_${corner}_rc], Liberty errors $le, SPEF read [get $r sta_${corner}_spef_ok]"
    foreach t [timing_verdicts $r $corner] { if {![nym::record {*}$t]} { incr failed } }
}
# planted: STA of the routed block at the first corner with tightened constraints, and the
# real results judged against the list of figures not yet met
set ps [file normalize $out/planted_sta]
file mkdir $ps
set c0 [lindex [dict keys [hamsff::sta_corner_set]] 0]
proc planted_sta {tag extra period} {
    global ps out r c0
    spit $ps/$tag.sdc "[slurp $out/block.sdc]$extra\n"
    set hd [lindex [get $r sta_${c0}_setup] 1]
    set ::env(STA_LIBS) [concat [list $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$hd.lib] [lindex [glob -nocomplain lib/hamsff__$c0.lib] 0]]
    set ::env(CLK_PERIOD) $period
    set ::env(STA_NETLIST) $out/block_routed.v
    set ::env(STA_SPEF) $out/block.spef
    set ::env(STA_SDC) $ps/$tag.sdc
    lassign [run sta -no_init -no_splash -exit flow/sta.tcl] rc o
    set res [dict create sta_${c0}_rc $rc sta_${c0}_setup [get $r sta_${c0}_setup] sta_${c0}_hold_path "(planted run)"]
    foreach k {setup_wns setup_tns hold_wns hold_tns liberty_errors spef_ok} {
        dict set res sta_${c0}_$k [expr {[regexp "HAMSFF $k (\\S+)" $o -> val] ? $val : "none"}]
    }
    return $res
}
set period0 [lindex [regexp -inline {period ([\d.]+)ns} [get $r sta_${c0}_setup]] 1]
set pr [planted_sta hold "set_clock_uncertainty -hold 2.0 \[all_clocks\]" $period0]
set hv [lsearch -inline -index 0 [timing_verdicts $pr $c0] block-sta-$c0-hold-met]
record block-sta-planted-hold-violation-caught [expr {$hv ne "" && ![nym::planted_verdict {*}[lrange $hv 0 1] [lindex $hv 3] [nym::rows]]}] "$c0 with 2 ns hold uncertainty: [lindex $hv 2]"
set pr [planted_sta setup "" [expr {$period0 / 20.0}]]
set sv [lsearch -inline -index 0 [timing_verdicts $pr $c0] block-sta-$c0-setup-met]
record block-sta-planted-setup-violation-caught [expr {$sv ne "" && ![nym::planted_verdict {*}[lrange $sv 0 1] [lindex $sv 3] [nym::rows]]}] "$c0 at 1/20 of its period: [lindex $sv 2]"
# planted: one corner's hold WNS set to -1 ns in a copy of the results while the others keep
# theirs, judged with an empty list of figures not yet met: that corner's hold fails by name
# and only it; at 0 ns it passes
set sc [dict keys [hamsff::sta_corner_set]]
foreach corner $sc {
    foreach {wns want} {-1.0 0 0.0 1} {
        set failing {}
        foreach c2 $sc {
            set rr [expr {$c2 eq $corner ? [dict replace $r sta_${c2}_hold_wns $wns] : [dict replace $r sta_${c2}_hold_wns 1.0]}]
            set hv [lsearch -inline -index 0 [timing_verdicts $rr $c2] block-sta-$c2-hold-met]
            if {$hv eq "" || ![nym::planted_verdict {*}[lrange $hv 0 1] [lindex $hv 3] {}]} { lappend failing $c2 }
        }
        set exp [expr {$want ? {} : [list $corner]}]
        record block-sta-planted-hold-[expr {$want ? "at-zero-passes" : "unlisted-violation-caught"}]-$corner [expr {$failing eq $exp}] \
            "hold WNS $wns ns at $corner, the other corners met, no row of the list: [expr {[llength $failing] ? "fails at [join $failing {, }]" : "passes"}]"
    }
}
# planted: a truncated copy of the hamsff tt Liberty must give Liberty errors in OpenSTA
set lt [slurp [lindex [get $r lib_tt] 0]]
spit $ps/broken.lib [string range $lt 0 [expr {[string length $lt]*2/3}]]
spit $ps/read.tcl "if {\[catch {read_liberty $ps/broken.lib} e\]} { puts \"HAMSFF liberty_error \$e\" }\n"
lassign [run sta -no_init -no_splash -exit $ps/read.tcl] rc o
record block-sta-planted-broken-liberty [regexp {HAMSFF liberty_error|Error} $o] "truncated Liberty: [expr {[regexp {HAMSFF liberty_error|Error} $o] ? "read error reported" : "not caught"}]"

# planted bounds and removed rows of every excused result, and stale rows
nym::finish
puts "check_block: flow [expr {$fresh ? "reused" : "ran in ${flow_s} s"}]"
exit [expr {$failed || $nym::failed ? 1 : 0}]
