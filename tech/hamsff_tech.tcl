# hamsff technology facts: the one place for site, rails, grid, rule values and corners.
# Read by the Magic layout library, the LEF/site writer, the benches and the tests.
# All lengths in um. "Row A" is the lower hd row (VGND at y=0, VPWR at y=2.72);
# row B is its mirror about y=2.72 (VGND at y=5.44).
namespace eval hamsff {
    variable pdk sky130A
    variable lib_prefix hamsff_

    # --- site and grid -----------------------------------------------------
    variable site_name   hamsff_dh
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
    # LVTN over the nfet band, full width and out to the outer edge: the kit deck's
    # lvtn.2 (0.38) sees merged GDS, where Magic's own bridging does not reach, so
    # stacked or side-by-side hamsff cells must meet edge to edge.
    variable lvtn_y {0.0 1.0}

    # --- device bands (row A) ---------------------------------------------
    variable ndiff_y {0.30 0.82}
    variable pdiff_y {1.52 2.36}
    variable gate_length 0.15
    # Devices (see docs/devices.md and sim/device_choice.tcl): Magic device type painted
    # over each gate, per side.  nfet_01v8_lvt with pfet_01v8 balances n and p drive at
    # 0.5 V best of the L=0.15 candidates.
    variable device_type {n nfetlvt p pfet}
    variable gate_contact_y 1.14   ;# polycont centre: >=0.11 um from psdm (licon.9)

    # --- routing grid ---------------------------------------------------------
    # Columns alternate contact / gate at this pitch: li1 strips of neighbours
    # then sit one li.3 spacing apart, so any column's li can run the full height.
    variable column_pitch 0.34
    variable edge_margin  0.28     ;# first/last contact column to the cell edge
    variable track_y      {0.495 0.865 1.235 1.605 1.975}
    variable track_width  0.23     ;# mcon 0.17 + 2 x 0.03 (m1.4)

    # --- rule values used by the generator (sky130 DRM names) ----------------
    variable rule
    array set rule {
        contact        0.17
        diff_enc_licon 0.06
        li_enc_licon   0.08
        poly_ext_diff  0.13
        poly_enc_pc_x  0.05
        poly_enc_pc_y  0.08
        li_space       0.17
        m1_space       0.14
        m1_enc_mcon    0.06
        m1_min_len     0.60
    }

    # --- corners and supplies: every bench reads this table --------------------
    # corner: {model-section temperature-C}; add sf/fs/-40/125 as one line each.
    variable corners {
        tt {tt 27}
        ss {ss 27}
    }
    # Liberty corners, named in the kit's manner: name {model-section temperature-C VDD}.
    # One line per corner: lib/hamsff__<name>.lib, its characterisation (char/), its checks.
    # The target set (issue 11): the kit's 1.8 V family, tt/ss/ff at 0.60 V, 0.50 V and the
    # cells' lowest supply rounded up to a common grid value (0.40 V) at 25 C, and ss_n40C /
    # ff_125C at 0.50 V (at 0.5 V cold is the slow corner).  Lines marked "#-" are not yet
    # characterised: the 7x7 / 3x3 characteriser costs about 3 CPU-minutes per plain cell
    # and corner (docs/not-yet-met.md), so they are switched on as the cost comes down;
    # removing the "#-" is the whole change.
    variable liberty_corners {}
    foreach {line} [split {
        tt_025C_1v80 {tt 25 1.80}
        tt_025C_0v50 {tt 25 0.50}
        #- ss_100C_1v60 {ss 100 1.60}
        #- ff_n40C_1v95 {ff -40 1.95}
        #- tt_025C_0v60 {tt 25 0.60}
        #- ss_025C_0v60 {ss 25 0.60}
        #- ff_025C_0v60 {ff 25 0.60}
        #- ss_025C_0v50 {ss 25 0.50}
        #- ff_025C_0v50 {ff 25 0.50}
        #- tt_025C_0v40 {tt 25 0.40}
        #- ss_025C_0v40 {ss 25 0.40}
        #- ff_025C_0v40 {ff 25 0.40}
        #- ss_n40C_0v50 {ss -40 0.50}
        #- ff_125C_0v50 {ff 125 0.50}
    } \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend liberty_corners {*}$line }
    }
    unset line
    # The block's static timing (flow/run_flow.tcl, tests/check_block.tcl): per supply a setup
    # (slow) and a hold (fast) corner; one that is not in liberty_corners falls back to that
    # supply's `fallback` corner.  STA runs once per distinct corner of this table only.
    variable sta_corners {
        1.80 {setup ss_100C_1v60 hold ff_n40C_1v95 fallback tt_025C_1v80}
        0.50 {setup ss_n40C_0v50 hold ff_125C_0v50 fallback tt_025C_0v50}
    }
    variable check_supplies {1.8 0.5}
    variable sweep_supplies {1.8 1.6 1.4 1.2 1.0 0.8 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15 0.1}
    # Clock period used by the functional checks, per supply (ns); generous for ss.
    variable check_period {1.8 10 0.5 20000}
}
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

