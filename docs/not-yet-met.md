# Figures not yet met

Targets of the specification that a measurement does not yet reach. `make test` prints this
table after its summary; a figure is listed here instead of being skipped or passed by a
check that cannot fail.

| figure | target | measured | command |
|---|---|---|---|
| block hold at ss_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -16429.4 ns (removal of SET_B at a dfbbp_c2mos, library removal 16429.5 ns; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `tclsh tests/check_block.tcl` (block-sta-ss_025C_0v50-hold-not-met-is-listed) |
| block hold at ff_125C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -45.0 ns (removal of SET_B at a dfbbp_c2mos, library removal 45.2 ns; kit logic timed with sky130_fd_sc_hd__ss_n40C_1v28 for the same reason) | `tclsh tests/check_block.tcl` (block-sta-ff_125C_0v50-hold-not-met-is-listed) |
| cell area, plain TG and C2MOS cells | <= 20.02 um2 (1.0x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_tg_1` 35.03 um2 (1.75x, 15.01 over), `hamsff__dfxtp_c2mos_1` 40.04 um2 (2.00x, 20.02 over); limit: the column generator gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads, so no column pair may come closer (a rule-driven compaction of the column gaps left all six widths unchanged) | `make reports/cells.md` (scripts/report_cells.tcl) |
| cell area, plain NAND cell | <= 26.03 um2 (1.3x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_nand_1` 52.55 um2 (2.62x, 26.52 over); same limit | `make reports/cells.md` |
| cell area, set/reset cells | <= 32.53 um2 (1.0x `sky130_fd_sc_hd__dfbbp_1`) | `hamsff__dfbbp_tg_1` 47.55 (1.46x), `hamsff__dfbbp_c2mos_1` 70.07 (2.15x: its glitch fix adds a RESET_B gate that found a met1 track only at the row end), `hamsff__dfbbp_nand_1` 55.05 um2 (1.69x); same limit | `make reports/cells.md` |
| transistors per um2, every cell | >= 1.20 (`sky130_fd_sc_hd__dfxtp_1`: 24 on 20.02 um2) | 0.57 (dfxtp_tg), 0.60 (dfxtp_c2mos), 0.65 (dfxtp_nand), 0.59 (dfbbp_tg), 0.49 (dfbbp_c2mos), 0.84 (dfbbp_nand); same limit | `make reports/cells.md` |
| lowest toggling supply of every cell at or below kit dfxtp_1's, every bench corner | at or below `sky130_fd_sc_hd__dfxtp_1` at tt/ss/ff/sf/fs 27 C, tt/ss -40 C and 125 C | met by the four TG and C2MOS cells at tt, ss, ff, sf, -40 C; not met: NAND cells (dfxtp_nand_1/dfbbp_nand_1) at tt (0.25/0.25 V vs 0.15), ss (0.425/0.425 vs 0.25), ff (0.175/0.20 vs 0.15), tt_n40C (0.45/0.525 vs 0.375), ss_n40C (0.60/0.60 vs 0.475); dfbbp_tg/dfbbp_c2mos at fs (0.575/0.60 V vs 0.325: Q falls through the output NAND2's series nfets, the slow side at fs, in more than 0.45 period at 0.55-0.6 V); every cell at tt_125C (0.175-0.325 V vs 0.125) and ss_125C (0.225-0.30 V vs 0.15) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| best cell of each topology at or below 0.30 V at every corner | 0.30 V | TG and C2MOS 0.40 V (dfxtp_tg_1, dfxtp_c2mos_1 at ss_n40C; 0.275 V at tt_n40C), NAND 0.60 V (dfxtp_nand_1 and dfbbp_nand_1, ss_n40C) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| best NAND cell at least 50 mV below kit dfxtp_1 at the worst corner | <= 0.425 V (kit 0.475 V at ss_n40C) | 0.60 V (dfxtp_nand_1 and dfbbp_nand_1, ss_n40C); TG and C2MOS meet it (0.40 V) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| NAND-MSFF lowest supply at tt | 0.15 V | 0.25 V (dfxtp_nand_1), 0.25 V (dfbbp_nand_1) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| energy per cycle at 0.5 V tt_027C | plain cells <= dfxtp_1 (3.90 fJ), set/reset cells <= dfrtp_1 (3.81 fJ), same session, period 64.6 us | dfxtp_tg 7.77, dfxtp_c2mos 8.34, dfxtp_nand 10.8, dfbbp_tg 8.83, dfbbp_c2mos 9.88, dfbbp_nand 11.6 fJ (schematics with the same devices: 4.4-6.6 fJ: the rest is the layout's wiring and the larger devices) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| minimum-energy point energy at tt_027C | each cell at or below the kit's (dfxtp_1 1.98 fJ, dfrtp_1 1.94 fJ at 0.325 V) | dfxtp_tg 2.74, dfxtp_c2mos 2.85 (0.25 V), dfbbp_tg 3.05 (0.25 V), dfbbp_c2mos 3.26 (0.225 V), dfxtp_nand 6.93 (0.35 V), dfbbp_nand 7.93 fJ (0.375 V) | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| clock-to-Q at 0.5 V tt_027C | at or below dfxtp_1 (3.27 / 2.49 us rise / fall, same session) | met by the NAND cells (2.03-2.50 us); not met by TG and C2MOS: dfxtp_tg 4.45/3.52, dfxtp_c2mos 5.33/4.74, dfbbp_tg 5.11/4.55, dfbbp_c2mos 6.13/5.82 us | `make reports/topology.md` (reports/topology.md, per-corner tables) |
| every cell in the Liberty at ss_n40C_0v50 | each cell characterised at every low-voltage corner | hamsff__dfxtp_nand_1, hamsff__dfbbp_nand_1 and hamsff__dfbbp_tg_1 are left out of lib/hamsff__ss_n40C_0v50.lib: min_pulse_width searches at the slowest clock slew (19 ms) find no passing width (NAND cells) and mpwl_f_6 of dfbbp_tg_1 none up to 4 s; all three have a stated lowest supply above 0.5 V (0.575-0.6) | `make liberty` (build/char/ss_n40C_0v50/<cell>/<cell>.fail, lib/manifest.txt) |
| Liberty setup accuracy, hamsff__dfxtp_c2mos_1 | the independent bench captures at the file's setup + res and not at setup - res | D falling: at setup - res the bench still captures (push-out 8.5-9.8 %): the file is pessimistic by a little more than one resolution at ff_n40C_1v95, tt_025C_0v60, ss_025C_0v60, ff_025C_0v60, tt_025C_0v50, ss_025C_0v50; at ss_n40C_0v50 the bench finds no reference delay | `tclsh tests/check_liberty.tcl` (liberty_acc_setup_*) |
| Liberty setup accuracy, hamsff__dfbbp_c2mos_1 | as above | D falling: pessimistic by a little more than one resolution at ff_n40C_1v95, tt_025C_0v60, ss_025C_0v60, ff_025C_0v60, tt_025C_0v50, ss_025C_0v50, ff_025C_0v50; at ss_n40C_0v50 the bench finds no reference delay | `tclsh tests/check_liberty.tcl` (liberty_acc_setup_*) |
| Liberty setup and hold accuracy, hamsff__dfxtp_tg_1 at 0.40 V | as above | setup (D rising) and hold at tt_025C_0v40, ss_025C_0v40, ff_025C_0v40: at the file's value - res the bench still captures (8.2-9.5 % push-out), pessimistic by a little more than one resolution; setup and hold at ss_n40C_0v50: the bench finds no reference delay | `tclsh tests/check_liberty.tcl` (liberty_acc_setup_*, liberty_acc_hold_*) |
| Liberty hold and CLK->Q accuracy at ss_n40C_0v50, hamsff__dfxtp_c2mos_1 and hamsff__dfbbp_c2mos_1 | hold within res; CLK->Q between index points within 3 % | hold: the bench finds no reference CLK->Q (its clock at a 2.3 ms slew); CLK->Q: fall transition +9.5 % (dfxtp_c2mos_1), delays within 0.9 % | `tclsh tests/check_liberty.tcl` (liberty_acc_hold_*, liberty_acc_clkq_*) |
| `make test` within 60 min on 2 cores with 18 and with 36 cells (drive strengths 2 and 4) | <= 60 min on 2 cores | 6 cells measured: 33.1 min wall, 53.5 min CPU; projected from the cost per cell of that run: 18 cells about 89 min, 36 cells about 180 min. What limits it: every part grows with the cell count: the Liberty selection (one full characterisation per cell, 26-631 s CPU each), the per-cell functional simulation (42-160 s CPU per cell: C and R+C netlists at tt and ss, 1.8 and 0.5 V, 80 cycles), the independent accuracy bench (every cell at every corner) and the toggle check | `git clone -q . ../ci-clone && cd ../ci-clone && taskset -c 0,1 /usr/bin/time bash .ci/run` (README, Time) |
| Liberty tables grow with the load at ss_n40C_0v50, hamsff__dfbbp_c2mos_1, hamsff__dfxtp_c2mos_1 and hamsff__dfxtp_tg_1 | every delay and transition table grows with the load | dfbbp_c2mos_1: CLK->Q fall_transition (about 2 ms) falls from the lightest to the heaviest load in 23 places, by up to 20 % (e.g. 2.559 -> 2.362 ms at CLK slew 0.92 ms); dfxtp_c2mos_1: CLK->Q cell_rise in 12 places and dfxtp_tg_1: cell_fall in 4 places fall with load at the slowest CLK slew (19 ms) | `tclsh tests/check_liberty.tcl` (liberty_monotonic_ss_n40C_0v50) |
