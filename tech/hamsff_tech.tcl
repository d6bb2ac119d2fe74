# hamsff technology facts: the one place for site, rails, grid, rule values and corners.
# Read by the Magic layout library, the LEF/site writer, the benches and the tests.
# All lengths in um. "Row A" is the lower hd row (VGND at y=0, VPWR at y=2.72);
# row B is its mirror about y=2.72 (VGND at y=5.44).
namespace eval hamsff {
    variable pdk sky130A
    # the project's folder (this file is tech/hamsff_tech.tcl)
    variable project [file normalize [file join [file dirname [info script]] ..]]
    variable lib_prefix hamsff_

    # --- site and grid -----------------------------------------------------
    variable site_name   hamsff_dh
    # the LEF SYMMETRY of the site and of every cell (rows flip, cells mirror left-right)
    variable symmetry    {X Y}
    variable site_width  0.46
    variable row_height  2.72
    variable cell_height 5.44
    variable mfg_grid    0.005

    # --- rails (met1, centred on the row boundaries, hd width) ---------------
    variable rail_width 0.48
    variable rails {VGND 0.0 VPWR 2.72 VGND 5.44}

    # --- wells and implants (row A coordinates; row B mirrored) ---------------
    # One nwell spans both pfet bands around VPWR; it overhangs the cell as hd cells do.
    variable nwell_y       {1.305 4.135}
    variable well_overhang 0.19
    variable pwell_y       {0.105 1.015}
    # Full-width implants so that abutment with kit taps leaves no nsdm/psdm notch.
    variable nsdm_y {-0.19 1.015}
    variable psdm_y {1.355 4.085}
    # Implants (LVTN, HVTP) are drawn by the generator from the devices' flavours
    # (layout/hamsff_layout.tcl, implant_hints): a full-width band where one flavour
    # covers a side of a row, out to the outer edge (n) or the VPWR line (p), because
    # the kit deck's lvtn.2/hvtp.2 (0.38) see merged GDS where Magic's own bridging does
    # not reach, so stacked or side-by-side hamsff cells must meet edge to edge.

    # --- device bands (row A) ---------------------------------------------
    # Each band's rail-side edge (ndiff bottom, pdiff top) anchors every device; a
    # device's W grows from it toward the gate contacts.  The bands are also the extent
    # of the li1 strips, so the routing does not depend on the sizes.
    variable ndiff_y {0.30 0.82}
    variable pdiff_y {1.52 2.36}
    # Device flavours a cell may use: kit model -> side, Magic device type, implant, min L.
    variable flavours {
        nfet_01v8     {side n type nfet    implant {}   min_l 0.15}
        nfet_01v8_lvt {side n type nfetlvt implant LVTN min_l 0.15}
        pfet_01v8     {side p type pfet    implant {}   min_l 0.15}
        pfet_01v8_hvt {side p type pfethvt implant HVTP min_l 0.15}
        pfet_01v8_lvt {side p type pfetlvt implant LVTN min_l 0.35}
    }
    # Devices (see docs/devices.md, study/): {flavour W L} per side.  A cell script may
    # override them for the whole cell (role "default") and per named role (its gate
    # columns name the role).  The kit's own pair gave the TG and C2MOS cells the lowest
    # supply at the worst of tt/sf/fs for the least energy and no extra area.
    variable device_default {n {nfet_01v8 0.52 0.15} p {pfet_01v8_hvt 0.84 0.15}}
    # The roles a gate column's devices play (each cell's layout script names them; the
    # schematics' devices are listed by role in study/roles.tcl); a cell sizes each role:
    #   clk   the local clock inverter(s)
    #   pass  what the clock opens and closes: transmission gates, clocked inverters' stacks,
    #         clocked NANDs
    #   fwd   the latch's forward inverter or NAND inside the cell
    #   keep  feedback inverters, NANDs and clocked keepers
    #   out   the stage that drives Q
    variable device_roles {clk pass fwd keep out}
    variable gate_contact_y 1.14   ;# polycont centre: >=0.11 um from psdm (licon.9)

    # --- routing grid ---------------------------------------------------------
    # Columns alternate contact / gate at this pitch: li1 strips of neighbours
    # then sit one li.3 spacing apart, so any column's li can run the full height.
    variable column_pitch 0.34
    variable edge_margin  0.28     ;# first/last contact column to the cell edge
    variable track_y      {0.495 0.865 1.235 1.605 1.975}
    variable track_width  0.23     ;# mcon 0.17 + 2 x 0.03 (m1.4)

    # --- rule values (sky130 DRM) ---------------------------------------------
    # key value DRM-name what.  The generator reads the values (rule(KEY)); the layout
    # limit checks (tests/check_layout_limits.tcl) read them with their DRM names
    # (rule_drm(KEY)) and plant each one a grid step past it and exactly at it.
    variable rule
    variable rule_drm
    variable rule_what
    foreach {key value drm what} {
        contact            0.17   licon.1     "licon size (width and length)"
        licon_space        0.17   licon.2     "licon spacing"
        diff_enc_licon     0.06   licon.5c    "diff enclosure of licon, in one direction"
        diff_enc_licon_all 0.04   licon.5a    "diff enclosure of licon"
        poly_enc_pc_x      0.05   licon.8     "poly enclosure of a poly licon"
        poly_enc_pc_y      0.08   licon.8a    "poly enclosure of a poly licon, in one direction"
        licon_psdm_space   0.11   licon.9     "poly licon to psdm"
        licon_poly_space   0.055  licon.11    "diff licon to a gate"
        pc_diff_space      0.19   licon.14    "poly licon to diff"
        diff_width         0.15   difftap.1   "diff width"
        diff_space         0.27   difftap.3   "diff spacing"
        nwell_enc_pdiff    0.18   difftap.8   "nwell enclosure of p+ diff"
        ndiff_nwell_space  0.34   difftap.9   "n+ diff to nwell"
        sdm_enc_diff       0.125  psd.5a      "nsdm/psdm enclosure of diff"
        poly_width         0.15   poly.1a     "poly width"
        poly_space         0.21   poly.2      "poly spacing"
        poly_diff_space    0.075  poly.4      "field poly to diff"
        diff_ext_poly      0.25   poly.7      "diff extension past a gate (source/drain)"
        poly_ext_diff      0.13   poly.8      "poly extension past diff (gate end cap)"
        li_width           0.17   li.1        "li1 width"
        li_space           0.17   li.3        "li1 spacing"
        li_enc_licon       0.08   li.5        "li1 enclosure of licon, in one direction"
        li_area            0.0561 li.6        "li1 area (um2)"
        mcon               0.17   ct.1        "mcon size (width and length)"
        mcon_space         0.19   ct.2        "mcon spacing"
        m1_width           0.14   met1.1      "met1 width"
        m1_space           0.14   met1.2      "met1 spacing"
        m1_enc_mcon_all    0.03   met1.4      "met1 enclosure of mcon"
        m1_enc_mcon        0.06   met1.5      "met1 enclosure of mcon, in one direction"
        m1_area            0.083  met1.6      "met1 area (um2)"
        m1_min_len         0.60   met1.6      "length of a pin's met1 landing (met1 area with margin)"
        nwell_width        0.84   nwell.1     "nwell width"
        nwell_space        1.27   nwell.2a    "nwell spacing"
        implant_width      0.38   lvtn.1a     "lvtn/hvtp width (hvtp.1)"
        implant_space      0.38   lvtn.2      "lvtn/hvtp spacing (hvtp.2)"
        implant_enc_gate   0.18   lvtn.4b     "lvtn/hvtp enclosure of a gate (hvtp.3)"
        implant_gate_space 0.18   lvtn.3a     "lvtn/hvtp to a gate of another flavour (hvtp.4)"
        lvtn_gate_space_sd 0.235  lvtn.3b     "lvtn to a gate, across source/drain"
    } {
        set rule($key) $value
        set rule_drm($key) $drm
        set rule_what($key) $what
    }

    # --- originality (scripts/originality.py) ------------------------------------
    # A cell row whose likeness to a kit cell (XOR over union area of diff, poly, li1 and
    # met1, best alignment) is below this is a copy of it (make test, reports/cells.md).
    variable copy_threshold 0.05

    # --- the kit's flip-flops the benches compare with ----------------------------
    # Read from the kit's GDS and extracted as the hamsff cells are (Makefile, kit
    # references): dfxtp_1 and dfrtp_1 are the specification's references, dfbbp_1 the
    # set/reset cells' peer.
    variable kit_library sky130_fd_sc_hd
    # the kit library's own standard-cell site (its tech LEF): no hamsff cell sits on it
    variable kit_site unithd
    variable kit_references {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfbbp_1}

    # --- corners and supplies: every bench reads this table --------------------
    # corner: {model-section temperature-C}, named as the kit names its Liberty corners
    # (section, temperature; n40C = -40 C).  The toggle bench (bench/) runs every one.
    variable corners {
        tt_027C {tt 27}
        ss_027C {ss 27}
        ff_027C {ff 27}
        sf_027C {sf 27}
        fs_027C {fs 27}
        tt_n40C {tt -40}
        ss_n40C {ss -40}
        tt_125C {tt 125}
        ss_125C {ss 125}
    }
    # The corners of the functional and glitch checks (make test), from the table above.
    variable check_corners {tt_027C ss_027C}
    # Local mismatch (bench/mismatch.tcl): the kit's mismatch section of the nominal
    # corner, the samples per flip-flop, and the share of samples that must toggle at a
    # cell's stated lowest supply.
    variable mismatch_corner {tt_mm 27}
    variable mismatch_samples 50
    variable mismatch_yield 0.98
    # how far above its all-corner lowest supply the search for a stated supply goes (V)
    variable mismatch_search 0.3
    # Liberty corners, named in the kit's manner: name {model-section temperature-C VDD ?rule?}.
    # One line per corner: lib/hamsff__<name>.lib, its characterisation (char/), its checks.
    # The kit's 1.8 V family; tt/ss/ff at 0.60 and 0.50 V; ss_n40C and ff_125C at 0.50 V (at
    # 0.5 V cold is the slow corner and hot the fast one for hold); and the lowest stated supply
    # of the library (reports/stated_supply.csv) on the 0.1 V grid, 0.40 V, at tt/ss/ff.
    # rule "stated": the corner holds only the cells whose stated lowest supply is at or below
    # its VDD.  Elsewhere every cell is characterised; one that does not work at a corner is
    # left out of that file, named in its header, and listed in docs/not-yet-met.md.
    variable liberty_corners {
        tt_025C_1v80 {tt 25 1.80}
        ss_100C_1v60 {ss 100 1.60}
        ff_n40C_1v95 {ff -40 1.95}
        tt_025C_0v60 {tt 25 0.60}
        ss_025C_0v60 {ss 25 0.60}
        ff_025C_0v60 {ff 25 0.60}
        tt_025C_0v50 {tt 25 0.50}
        ss_025C_0v50 {ss 25 0.50}
        ff_025C_0v50 {ff 25 0.50}
        ss_n40C_0v50 {ss -40 0.50}
        ff_125C_0v50 {ff 125 0.50}
        tt_025C_0v40 {tt 25 0.40 stated}
        ss_025C_0v40 {ss 25 0.40 stated}
        ff_025C_0v40 {ff 25 0.40 stated}
    }
    # The block's static timing (flow/run_flow.tcl, tests/check_block.tcl): per supply a setup
    # (slow) and a hold (fast) corner; one that is not in liberty_corners falls back to that
    # supply's `fallback` corner.  STA runs once per distinct corner of this table only.
    # At 0.5 V the setup corner is ss 25 C: the NAND cells do not work at ss_n40C_0v50 (their
    # stated lowest supply is 0.575-0.6 V), so the block, which uses every cell, cannot be timed there.
    variable sta_corners {
        1.80 {setup ss_100C_1v60 hold ff_n40C_1v95 fallback tt_025C_1v80}
        0.50 {setup ss_025C_0v50 hold ff_125C_0v50 fallback tt_025C_0v50}
    }
    variable check_supplies {1.8 0.5}
    # Toggle bench supplies: 25 mV steps from 0.6 V down to 0.1 V, and the few higher
    # points the README and the Liberty corners quote.
    variable sweep_step 0.025
    variable sweep_supplies {1.8 1.2 0.8 0.6 0.575 0.55 0.525 0.5 0.475 0.45 0.425 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225 0.2 0.175 0.15 0.125 0.1}
    # Clock period used by the functional checks, per supply (ns); generous for ss: with the
    # kit's device pair a set/reset cell takes over 36 us from RESET_B to Q at ss 0.5 V, and the
    # checks sample 18 % of a period after an asynchronous change.
    variable check_period {1.8 10 0.5 1000000}

    # --- the specification: what the library holds and the figures it must reach ---------
    # tests/check_targets.tcl holds every cell and the build to these; a miss passes only as a
    # row of docs/not-yet-met.md, within the bound the row states.
    # The cells: every function in every topology at every drive strength, named
    # hamsff__<function>_<topology>_<drive>.
    variable spec_functions  {dfxtp dfbbp}
    variable spec_topologies {tg c2mos nand}
    variable spec_drives     {1 2 4}
    # Checks the specification asks of make test that are not single cells: name -> the
    # file that will run it.
    variable spec_checks {
        liberty_power_bench      tests/check_liberty_power.tcl
        liberty_every_entry      tests/check_liberty_entries.tcl
        retention_and_corners    tests/check_retention.tcl
        block_signoff_corners    tests/check_signoff.tcl
        layout_gates_at_limits   tests/check_layout_limits.tcl
    }
    # Figures.  area: cell area over its kit peer's (cells/<cell>: kit_peer), by footprint and
    # topology (1.3 for the plain NAND cell, 1.0 for every other);
    # density: transistors per um2, at least the kit dfxtp_1's; at `energy_supply` and
    # `tt_027C` (the toggle bench's period there): energy per cycle and minimum-energy-point
    # energy at most energy_ratio (by topology: 0.9, the NAND cells 1.2) times the kit
    # reference of the function's, both extracted alike; CLK->Q (rise and fall) at most kit
    # dfxtp_1's; lowest toggling supply at or below kit dfxtp_1's at every bench corner; the
    # best cell of each topology toggling at `best_supply` at every corner; the best NAND cell
    # `nand_margin` below kit dfxtp_1 at that cell's worst corner; every NAND cell at
    # `nand_tt_supply` at tt, toggling monotonically in the supply up to `nand_monotonic_top`
    # at every corner; make test within `make_test_minutes` on two cores with every
    # cell of the specification.
    variable targets {
        area_ratio        {dfxtp,nand 1.3 default 1.0}
        density_kit       sky130_fd_sc_hd__dfxtp_1
        energy_supply     0.5
        energy_kit        {dfxtp sky130_fd_sc_hd__dfxtp_1 dfbbp sky130_fd_sc_hd__dfrtp_1}
        energy_ratio      {nand 1.2 default 0.9}
        clkq_kit          sky130_fd_sc_hd__dfxtp_1
        supply_kit        sky130_fd_sc_hd__dfxtp_1
        best_supply       0.30
        nand_margin       0.05
        nand_tt_supply    0.15
        nand_monotonic_top 0.6
        make_test_minutes 60
    }
}
# A file of the kit's library under PDK_ROOT: kind gds | spice.
proc hamsff::kit_file {kind} {
    variable pdk; variable kit_library
    if {$kind ni {gds spice}} { error "hamsff::kit_file: kind gds or spice, not $kind" }
    return [file join $::env(PDK_ROOT) $pdk libs.ref $kit_library $kind $kit_library.$kind]
}
# The folder of a kit reference's extracted netlists (made by make's kit-references).
proc hamsff::kit_dir {cell} { variable project; return [file join $project build kit $cell] }

# The distinct corners of sta_corners, each as it is used: {corner {roles}} (roles: setup hold).
proc hamsff::sta_corner_set {} {
    variable sta_corners; variable liberty_corners
    set res [dict create]
    dict for {v d} $sta_corners {
        foreach role {setup hold} {
            set c [dict get $d $role]
            if {![dict exists $liberty_corners $c]} { set c [dict get $d fallback] }
            if {![dict exists $liberty_corners $c]} continue
            dict lappend res $c $role
        }
    }
    return $res
}

