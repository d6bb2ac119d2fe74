# Figures not yet met

Targets from the issues that a measurement does not yet reach. `make test` prints this
table after its summary; a figure is listed here instead of being skipped or passed by a
check that cannot fail.

| figure | target | measured | command |
|---|---|---|---|
| block hold at tt_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (20000 ns) | -769.8 ns (removal at a dfbbp_c2mos RESET_B; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `tclsh tests/check_block.tcl` (block-sta-tt_025C_0v50-hold-not-met-is-listed) |
| block hold at ss_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (20000 ns) | -2195.4 ns (removal at a dfbbp_c2mos RESET_B; kit logic timed with sky130_fd_sc_hd__ss_n40C_1v28 for the same reason) | `tclsh tests/check_block.tcl` (block-sta-ss_025C_0v50-hold-not-met-is-listed) |
| committed files a first `make` on a clean clone changes | 0 (issue 13: no wall times in committed files) | 2, wall-time fields only: `reports/topology.md` (bench/report.tcl session times), `reports/liberty.md` (char/report.tcl wall/CPU columns and totals) | `git clone -b infra <repo> c && cd c && make && git status --short` |
| `make test` on a clean clone, two cores (`taskset -c 0,1 bash .ci/run`) | under 60 min | not measured to the end: build stages 40 min, checks unfinished after 49 more min on cores shared with other sessions (load 15-20 on 8 cores); run stopped | `git clone -b infra <repo> c && cd c && time taskset -c 0,1 bash .ci/run` |
| cell area, plain TG and C2MOS cells (issue 10) | <= 20.02 um2 (1.0x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_tg_1` 35.03 um2 (1.75x, 15.01 over), `hamsff__dfxtp_c2mos_1` 40.04 um2 (2.00x, 20.02 over); limit: the column generator gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads, so no column pair may come closer (a rule-driven compaction of the column gaps left all six widths unchanged) | `make reports/cells.md` (scripts/report_cells.tcl) |
| cell area, plain NAND cell (issue 10) | <= 26.03 um2 (1.3x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_nand_1` 52.55 um2 (2.62x, 26.52 over); same limit | `make reports/cells.md` |
| cell area, set/reset cells (issue 10) | <= 32.53 um2 (1.0x `sky130_fd_sc_hd__dfbbp_1`) | `hamsff__dfbbp_tg_1` 47.55 (1.46x), `hamsff__dfbbp_c2mos_1` 55.05 (1.69x), `hamsff__dfbbp_nand_1` 55.05 um2 (1.69x); same limit | `make reports/cells.md` |
| transistors per um2, every cell (issue 10) | >= 1.20 (`sky130_fd_sc_hd__dfxtp_1`: 24 on 20.02 um2) | 0.57 (dfxtp_tg), 0.60 (dfxtp_c2mos), 0.65 (dfxtp_nand), 0.59 (dfbbp_tg), 0.58 (dfbbp_c2mos), 0.84 (dfbbp_nand); same limit | `make reports/cells.md` |
