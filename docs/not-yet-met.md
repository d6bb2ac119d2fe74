# Figures not yet met

Targets of the specification that a measurement does not yet reach. `make test` prints this
table after its summary; a figure is listed here instead of being skipped or passed by a
check that cannot fail.

| figure | target | measured | command |
|---|---|---|---|
| block hold at ss_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -23073.2 ns (removal of SET_B at a dfbbp_c2mos, library removal 23073.4 ns; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `tclsh tests/check_block.tcl` (block-sta-ss_025C_0v50-hold-not-met-is-listed) |
| block hold at ff_125C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -51.8 ns (removal of SET_B at a dfbbp_c2mos, library removal 52.0 ns; kit logic timed with sky130_fd_sc_hd__ss_n40C_1v28 for the same reason) | `tclsh tests/check_block.tcl` (block-sta-ff_125C_0v50-hold-not-met-is-listed) |
| cell area, plain TG and C2MOS cells | <= 20.02 um2 (1.0x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_tg_1` 35.03 um2 (1.75x, 15.01 over), `hamsff__dfxtp_c2mos_1` 40.04 um2 (2.00x, 20.02 over); limit: the column generator gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads, so no column pair may come closer (a rule-driven compaction of the column gaps left all six widths unchanged) | `make reports/cells.md` (scripts/report_cells.tcl) |
| cell area, plain NAND cell | <= 26.03 um2 (1.3x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_nand_1` 52.55 um2 (2.62x, 26.52 over); same limit | `make reports/cells.md` |
| cell area, set/reset cells | <= 32.53 um2 (1.0x `sky130_fd_sc_hd__dfbbp_1`) | `hamsff__dfbbp_tg_1` 47.55 (1.46x), `hamsff__dfbbp_c2mos_1` 70.07 (2.15x: its glitch fix adds a RESET_B gate that found a met1 track only at the row end), `hamsff__dfbbp_nand_1` 55.05 um2 (1.69x); same limit | `make reports/cells.md` |
| transistors per um2, every cell | >= 1.20 (`sky130_fd_sc_hd__dfxtp_1`: 24 on 20.02 um2) | 0.57 (dfxtp_tg), 0.60 (dfxtp_c2mos), 0.65 (dfxtp_nand), 0.59 (dfbbp_tg), 0.49 (dfbbp_c2mos), 0.84 (dfbbp_nand); same limit | `make reports/cells.md` |
| lowest toggling supply of every cell at or below kit dfxtp_1's, every bench corner | at or below `sky130_fd_sc_hd__dfxtp_1`, extracted from the kit's GDS as the cells are and run in the same session, at tt/ss/ff/sf/fs 27 C, tt/ss -40 C and 125 C | dfxtp_tg_1 and dfxtp_c2mos_1 meet it at every corner but tt_125C (0.175/0.20 V vs 0.15); dfbbp_tg_1/dfbbp_c2mos_1 not met at fs (0.575/0.80 V vs 0.525), tt_125C (0.225/0.225 vs 0.15) and ss_125C (0.275/0.275 vs 0.25); the NAND cells (dfxtp_nand_1/dfbbp_nand_1) meet it only at fs (0.30/0.325 vs 0.525) and dfxtp_nand_1 at tt (0.15) and ss_125C (0.25), not at tt (dfbbp_nand_1 0.25 vs 0.15), ss (0.375/0.325 vs 0.175), ff (0.175/0.20 vs 0.125), sf (0.425/0.425 vs 0.40), tt_n40C (0.525/0.475 vs 0.30), ss_n40C (0.80/0.60 vs 0.375), tt_125C (0.275/0.325 vs 0.15), ss_125C (dfbbp_nand_1 0.30 vs 0.25) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| best cell of each topology at or below 0.30 V at every corner | 0.30 V | TG and C2MOS 0.375 V (dfxtp_tg_1, dfxtp_c2mos_1 at ss_n40C; 0.30 V at tt_n40C), NAND 0.60 V (dfbbp_nand_1 at ss_n40C; dfxtp_nand_1 0.80 V there) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| best NAND cell at least 50 mV below kit dfxtp_1 at the worst corner | <= 0.475 V (kit dfxtp_1, extracted alike: 0.525 V, its worst corner fs_027C) | 0.60 V (dfbbp_nand_1, ss_n40C; dfxtp_nand_1 0.80 V); TG and C2MOS meet it (0.375 V) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| NAND-MSFF lowest supply at tt, every NAND cell | 0.15 V | dfbbp_nand_1 0.25 V (dfxtp_nand_1 meets it: 0.15 V) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| energy per cycle at 0.5 V tt_027C | plain cells <= dfxtp_1 (7.49 fJ), set/reset cells <= dfrtp_1 (7.62 fJ): the kit extracted as the cells are, same session, period 64.6 us | dfxtp_tg 8.39 (1.12x), dfxtp_c2mos 9.23 (1.23x), dfxtp_nand 11.2 (1.49x), dfbbp_tg 9.59 (1.26x), dfbbp_c2mos 11.5 (1.51x), dfbbp_nand 11.9 fJ (1.56x) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| minimum-energy point energy at tt_027C | each cell at or below the kit's, extracted alike (dfxtp_1 2.62 fJ, dfrtp_1 2.61 fJ, both at 0.25 V) | dfxtp_tg 2.88 (0.25 V), dfxtp_c2mos 3.03 (0.225 V), dfbbp_tg 3.21 (0.25 V), dfbbp_c2mos 3.54 (0.225 V), dfxtp_nand 7.19 (0.375 V), dfbbp_nand 8.01 fJ (0.375 V) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| clock-to-Q at 0.5 V tt_027C | at or below dfxtp_1, extracted alike (4.83 / 4.83 us rise / fall, same session) | met by dfxtp_tg_1 (4.77 / 3.27 us) and the NAND cells (2.10-2.46 us); not met: dfxtp_c2mos 5.82 / 4.79, dfbbp_tg 5.37 / 4.18, dfbbp_c2mos 7.00 / 6.23 us | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| every cell in the Liberty at ss_n40C_0v50 | each cell characterised at every low-voltage corner | hamsff__dfxtp_nand_1 and hamsff__dfbbp_nand_1 are left out of lib/hamsff__ss_n40C_0v50.lib: at the slowest clock slew, min_pulse_width (mpwh_f_6, mpwa_s_6, mpwl_f_6), hold and setup searches find no pass/fail bracket up to seconds; both have a stated lowest supply above 0.5 V (0.80 and 0.60 V) | `make liberty` (build/char/ss_n40C_0v50/<cell>/<cell>.fail, lib/manifest.txt) |
| Liberty setup accuracy, hamsff__dfxtp_c2mos_1 | the independent bench captures at the file's setup + res and not at setup - res | D falling (and D rising at tt_025C_0v50): at setup - res the bench still captures (push-out 5.1-9.1 %, below the 10 % of a failed capture): the file is pessimistic by a little more than one resolution at tt_025C_0v60, ss_025C_0v60, ff_025C_0v60, tt_025C_0v50, ss_025C_0v50, ff_025C_0v50 | `tclsh tests/check_liberty.tcl` (liberty_acc_setup_*) |
| Liberty setup accuracy, hamsff__dfbbp_c2mos_1 | as above | D falling: pessimistic by a little more than one resolution (push-out 6.1-9.6 %) at tt_025C_0v60, ss_025C_0v60, ff_025C_0v60, tt_025C_0v50, ss_025C_0v50; D rising at ff_125C_0v50 (7.8 %) | `tclsh tests/check_liberty.tcl` (liberty_acc_setup_*) |
| Liberty setup and hold accuracy, hamsff__dfxtp_tg_1 at 0.40 V | as above | setup (D rising) at tt_025C_0v40 and ss_025C_0v40 (push-out 8.9 and 7.6 %), hold (D falling) at ss_025C_0v40 and ff_025C_0v40 (2.7 and 9.1 %): at the file's value - res the bench still captures, pessimistic by a little more than one resolution | `tclsh tests/check_liberty.tcl` (liberty_acc_setup_*, liberty_acc_hold_*) |
| Liberty setup and hold accuracy at ss_n40C_0v50, hamsff__dfxtp_tg_1, hamsff__dfbbp_tg_1, hamsff__dfxtp_c2mos_1 and hamsff__dfbbp_c2mos_1 | setup and hold within res | the bench finds no reference CLK->Q (Q did not switch with D far from the edge, its clock at a 2.3 ms slew); CLK->Q there is within 3 % for all four | `tclsh tests/check_liberty.tcl` (liberty_acc_setup_*, liberty_acc_hold_*) |
| `make test` within 60 min on 2 cores with 18 and with 36 cells (drive strengths 2 and 4) | <= 60 min on 2 cores | 6 cells measured: 44.8 min wall, 71.3 min CPU; projected from the cost per cell of that run: 18 cells about 120 min, 36 cells about 230 min. What limits it: every part grows with the cell count: the Liberty selection (one full characterisation per cell; 33 min CPU for 15 sessions on the coupled R+C netlists), the per-cell functional simulation (C and R+C netlists at tt and ss, 1.8 and 0.5 V, 80 cycles), the independent accuracy bench (every cell at every corner) and the toggle check | `git clone -q . ../ci-clone && cd ../ci-clone && taskset -c 0,1 /usr/bin/time bash .ci/run` (README, Time) |
| Liberty tables grow with the load at ss_n40C_0v50, hamsff__dfbbp_c2mos_1, hamsff__dfbbp_tg_1, hamsff__dfxtp_c2mos_1 and hamsff__dfxtp_tg_1 | every delay and transition table grows with the load | at the slowest input slews (3.1-19 ms) a delay falls from one load to the next or a transition from the lightest to the heaviest load: dfbbp_c2mos_1 RESET_B->Q cell_fall (3 places) and fall_transition (3), SET_B->Q fall_transition (1); dfbbp_tg_1 CLK->Q cell_fall (4), RESET_B->Q cell_fall (2), SET_B->Q fall_transition (1); dfxtp_c2mos_1 CLK->Q cell_fall (3) and cell_rise (1); dfxtp_tg_1 CLK->Q cell_fall (5) | `tclsh tests/check_liberty.tcl` (liberty_monotonic_ss_n40C_0v50) |
