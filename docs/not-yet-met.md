# Figures not yet met

Targets from the issues that a measurement does not yet reach. `make test` prints this
table after its summary; a figure is listed here instead of being skipped or passed by a
check that cannot fail.

| figure | target | measured | command |
|---|---|---|---|
| block hold at tt_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -2405.6 ns (removal of SET_B at a dfbbp_tg, library removal 2405.5 ns; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `tclsh tests/check_block.tcl` (block-sta-tt_025C_0v50-hold-not-met-is-listed) |
| block hold at ss_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -15753.2 ns (removal of SET_B at a dfbbp_c2mos, library removal 15753 ns; kit logic timed with sky130_fd_sc_hd__ss_n40C_1v28 for the same reason) | `tclsh tests/check_block.tcl` (block-sta-ss_025C_0v50-hold-not-met-is-listed) |
| committed files a first `make` on a clean clone changes | 0 (issue 13: no wall times in committed files) | not re-measured by a full clean `make` (the nine-corner bench and the mismatch run take over an hour): the last wall-time fields are gone (bench session times to `build/logs/bench_times.txt`, Liberty session times to `build/logs/liberty_times.txt`); a second `make` in the same tree leaves git clean | `git clone <repo> c && cd c && make && git status --short` |
| cell area, plain TG and C2MOS cells (issue 10) | <= 20.02 um2 (1.0x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_tg_1` 27.53 um2 (1.37x, 7.51 over; was 35.03), redrawn by the dense generator (layout/hamsff_dense.tcl) at 11 sites; `hamsff__dfxtp_c2mos_1` 40.04 um2 (2.00x, 20.02 over, not redrawn yet). Limit of the TG cell: its devices (nfet 0.52, pfet 0.84) form five diffusion islands (two TG pairs, three inverter pairs; a TG pair ends on different n and p nets, so no island can share an end contact), so each row holds two breaks of three 0.23 um steps and needs 16 steps: 10 sites (25.02 um2, 1.25x) at best; at 10 sites the router left 2-5 spacing conflicts in row A around the master TG pair (D and m3 cross there, and D, CLK need met1 pins), so the cell has one free column per break; 1.0x needs fewer islands (split TG gates with their own pads) or smaller devices | `make reports/cells.md` (scripts/report_cells.tcl) |
| cell area, plain NAND cell (issue 10) | <= 26.03 um2 (1.3x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_nand_1` 52.55 um2 (2.62x, 26.52 over); not redrawn yet: the column generator (layout/hamsff_layout.tcl) gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads | `make reports/cells.md` |
| cell area, set/reset cells (issue 10) | <= 32.53 um2 (1.0x `sky130_fd_sc_hd__dfbbp_1`) | `hamsff__dfbbp_tg_1` 47.55 (1.46x), `hamsff__dfbbp_c2mos_1` 70.07 (2.15x: its glitch fix adds a RESET_B gate that found a met1 track only at the row end), `hamsff__dfbbp_nand_1` 55.05 um2 (1.69x); not redrawn yet: the column generator (layout/hamsff_layout.tcl) gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads | `make reports/cells.md` |
| transistors per um2, every cell (issue 10) | >= 1.20 (`sky130_fd_sc_hd__dfxtp_1`: 24 on 20.02 um2) | 0.73 (dfxtp_tg, was 0.57), 0.60 (dfxtp_c2mos), 0.65 (dfxtp_nand), 0.59 (dfbbp_tg), 0.49 (dfbbp_c2mos), 0.84 (dfbbp_nand); not redrawn yet: the column generator (layout/hamsff_layout.tcl) gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads | `make reports/cells.md` |
| lowest toggling supply of every cell at or below kit dfxtp_1's, every bench corner (issue 9) | at or below `sky130_fd_sc_hd__dfxtp_1` at tt/ss/ff/sf/fs 27 C, tt/ss -40 C and 125 C | met by the four TG and C2MOS cells at tt, ss, ff, sf, -40 C; not met: NAND cells at tt (0.25/0.275 V vs 0.15), ss (0.40/0.425 vs 0.25), ff (0.175/0.20 vs 0.15), tt_n40C (0.525/0.45 vs 0.375), ss_n40C (0.60/0.575 vs 0.475); dfbbp_tg/dfbbp_c2mos at fs (0.575/0.60 V vs 0.325: Q falls through the output NAND2's series nfets, the slow side at fs, in more than 0.45 period at 0.55-0.6 V); every cell at tt_125C (0.175-0.325 V vs 0.125) and ss_125C (0.225-0.30 V vs 0.15) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| best cell of each topology at or below 0.30 V at every corner (issue 9) | 0.30 V | TG and C2MOS 0.40 V (dfxtp_tg_1, dfxtp_c2mos_1 at ss_n40C; 0.35 V at tt_n40C, where the 0.325 V point hit the 600 s session limit), NAND 0.575 V (dfbbp_nand_1, ss_n40C) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| best NAND cell at least 50 mV below kit dfxtp_1 at the worst corner (issue 9) | <= 0.425 V (kit 0.475 V at ss_n40C) | 0.575 V (dfbbp_nand_1, ss_n40C); TG and C2MOS meet it (0.40 V) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| NAND-MSFF lowest supply at tt (issue 9) | 0.15 V | 0.25 V (dfxtp_nand_1), 0.275 V (dfbbp_nand_1) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| energy per cycle at 0.5 V tt_027C (issue 9) | plain cells <= dfxtp_1 (3.90 fJ), set/reset cells <= dfrtp_1 (3.80 fJ), same session, period 64.6 us | dfxtp_tg 7.77, dfxtp_c2mos 8.34, dfxtp_nand 10.8, dfbbp_tg 8.82, dfbbp_c2mos 9.88, dfbbp_nand 11.6 fJ (schematics with the same devices: 4.4-6.6 fJ: the rest is the layout's wiring and the larger devices) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| minimum-energy point energy at tt_027C (issue 9) | each cell at or below the kit's (dfxtp_1 1.97 fJ, dfrtp_1 1.93 fJ at 0.325 V) | dfxtp_tg 2.74, dfxtp_c2mos 2.85 (0.25 V), dfbbp_tg 3.05 (0.25 V), dfbbp_c2mos 3.27 (0.225 V), dfxtp_nand 6.81, dfbbp_nand 7.98 fJ (0.375 V) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| clock-to-Q at 0.5 V tt_027C (issue 9) | at or below dfxtp_1 (3.27 / 2.49 us rise / fall, same session) | met by the NAND cells (2.03-2.50 us); not met by TG and C2MOS: dfxtp_tg 4.45/3.52, dfxtp_c2mos 5.33/4.74, dfbbp_tg 5.11/4.55, dfbbp_c2mos 6.13/5.82 us | `make reports/topology.md` (reports/topology.md, per-corner tables) |
