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
        licon_poly_space 0.055
        poly_space     0.21
        li_min_area    0.0561
        poly_diff_space 0.075
        pc_diff_space  0.19
        nwell_enc_pdiff 0.18
        sdm_enc_diff   0.125
        implant_enc_gate 0.18
        implant_width  0.38
        implant_space  0.38
        implant_gate_space 0.18
        lvtn_gate_space_sd 0.235
    }


    # --- dense cells (layout/hamsff_dense.tcl, a cell's option "style dense") --------
    # Columns at half the hd li1 pitch (gate, contact, gate: poly at 0.46 where a contact
    # sits between two gates); diffusion shared along a row, short li1 pieces routed on a
    # grid with met1 where li1 cannot reach.  Row A coordinates; row B mirrors about VPWR.
    # li1 grid rows: 0.185 apart, symmetric about VPWR, so that every second row is a met1
    # track (0.37 apart: 0.23 wide met1 over an mcon, 0.14 apart).
    variable dense
    array set dense {
        half_pitch     0.23
        break_steps    3
        edge_contact   0.28
        ndiff_bottom   0.235
        pdiff_top      2.485
        li_pitch_y     0.185
        li_rows        14
        gate_contact_y 1.1475
        n_contact_y    0.5925
        p_contact_y    2.0725
        tracks         {0.5 0.87 1.24 1.61 1.98}
        psdm_bottom    1.435
        diff_enc_x     0.06
        diff_enc_y     0.04
        li_width       0.17
        m1_half_x      0.145
        m1_half_y      0.115
        mcon_space     0.19
        m1_min_area    0.083
        edge_li        0.17
        edge_m1        0.215
        route_rounds   150
    }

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
    # Liberty corners, named in the kit's manner: name {model-section temperature-C VDD}
    variable liberty_corners {
        tt_025C_1v80 {tt 25 1.80}
        ss_100C_1v60 {ss 100 1.60}
        tt_025C_0v50 {tt 25 0.50}
        ss_025C_0v50 {ss 25 0.50}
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
}
