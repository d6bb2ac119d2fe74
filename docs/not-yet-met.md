# Figures not yet met

Targets from the issues that a measurement does not yet reach. `make test` prints this
table after its summary; a figure is listed here instead of being skipped or passed by a
check that cannot fail.

| figure | target | measured | command |
|---|---|---|---|
| block hold at tt_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (20000 ns) | -769.8 ns (removal at a dfbbp_c2mos RESET_B; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `tclsh tests/check_block.tcl` (block-sta-tt_025C_0v50-hold-not-met-is-listed) |
| committed files a first `make` on a clean clone changes | 0 (issue 13: no wall times in committed files) | 1, wall-time fields only: `reports/topology.md` (bench/report.tcl session times); `reports/liberty.md` has no times any more (CPU per cell/corner in `build/char/cpu.txt`) | `git clone -b infra <repo> c && cd c && make && git status --short` |
| `make test` on a clean clone, two cores (`taskset -c 0,1 bash .ci/run`) | under 60 min | not measured to the end: build stages 40 min, checks unfinished after 49 more min on cores shared with other sessions (load 15-20 on 8 cores); run stopped | `git clone -b infra <repo> c && cd c && time taskset -c 0,1 bash .ci/run` |
| Liberty corners characterised (issue 11) | 14: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; tt/ss/ff at 0.60, 0.50, 0.40 V, 25 C; ss_n40C_0v50, ff_125C_0v50 | 2 (tt_025C_1v80, tt_025C_0v50); the other 12 are `#-` lines of `hamsff::liberty_corners` in `tech/hamsff_tech.tcl`, held back by the CPU cost below | `tclsh tests/check_liberty.tcl <cells>` (liberty_regen_*) |
| Liberty build time, every cell at every corner (issue 11) | 6 cells x 14 corners within about 20 min wall at 2 jobs on 2 cores (about 40 CPU-min) | @CPU@ | `make liberty-build && cat build/char/cpu.txt` |
| Liberty accuracy at the cold low-voltage corner ss_n40C_0v50 (issue 11) | CLK->Q off-grid within 3 % of OpenSTA, setup/hold within the search resolution | not run: the corner is not characterised yet (see above) | `tclsh tests/check_liberty.tcl <cells>` (liberty_accuracy_*) |
| block STA at a slow setup corner and a fast hold corner per supply (issue 11) | ss/ff corners at 1.8 V and 0.5 V (`hamsff::sta_corners`) | tt_025C_1v80 and tt_025C_0v50 stand in for both (the table's fallback) until those corners are characterised | `tclsh tests/check_block.tcl <cells>` |
| hamsff__dfbbp_c2mos_1, hamsff__dfbbp_tg_1 and hamsff__dfxtp_tg_1 in the Liberty at tt_025C_0v50 (issue 11) | characterised at every corner | left out: some of their constraint searches (108 per set/reset cell, 48 per plain cell) had not closed their bracket after 30 rounds (char/char.tcl's secant steps can stall on one side; bisecting after round 30 would close them) | `tclsh char/char.tcl hamsff__dfbbp_tg_1 build/cells/hamsff__dfbbp_tg_1/hamsff__dfbbp_tg_1_rc.spice tt_025C_0v50 build/x build/char/index/tt_025C_0v50.tcl` |
| setup and hold of D against the independent bench (issue 11) | within the search resolution (2 % of the smallest CLK->Q) and never optimistic by more than it | tt_025C_1v80: setup pessimistic by more than the resolution in 5 of 6 cells (the bench still captures at the file's value - res); hold within it in 2, pessimistic in 2, optimistic in 2 (dfxtp_c2mos_1 D fall, dfxtp_nand_1 D rise: the bench fails at + res). CLK->Q off-grid is within 3 % in all 6 (worst +2.6 %). Likely cause: the searches' time step (0.2 x the arc's delay) is coarse against a 2 % resolution | `tclsh tests/check_liberty.tcl <cells>` (liberty_accuracy_*) |
| CLK->Q between index points at 0.5 V against OpenSTA's interpolation (issue 11) | within 3 % | tt_025C_0v50, the 3 cells in the file: delay -3.5 ... -5.0 % (optimistic), transition +1.4 ... +15.2 %. At 1.8 V all 6 cells are within 2.6 %. Likely cause: the table transients' maximum step is 0.2 x the row's largest delay, coarse for the light-load copies at 0.5 V | `tclsh tests/check_liberty.tcl <cells>` (liberty_accuracy_clkq_*) |
