# Figures not yet met

Targets from the issues that a measurement does not yet reach. `make test` prints this
table after its summary; a figure is listed here instead of being skipped or passed by a
check that cannot fail.

| figure | target | measured | command |
|---|---|---|---|
| block hold at tt_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (20000 ns) | -769.8 ns (removal at a dfbbp_c2mos RESET_B; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `tclsh tests/check_block.tcl` (block-sta-tt_025C_0v50-hold-not-met-is-listed) |
| block hold at ss_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (20000 ns) | -2195.4 ns (removal at a dfbbp_c2mos RESET_B; kit logic timed with sky130_fd_sc_hd__ss_n40C_1v28 for the same reason) | `tclsh tests/check_block.tcl` (block-sta-ss_025C_0v50-hold-not-met-is-listed) |
| committed files a first `make` on a clean clone changes | 0 (issue 13: no wall times in committed files) | 1, wall-time fields only: `reports/liberty.md` (char/report.tcl wall/CPU columns and totals); the bench's session times now go to `build/logs/bench_times.txt` | `git clone -b infra <repo> c && cd c && make && git status --short` |
| `make test` on a clean clone, two cores (`taskset -c 0,1 bash .ci/run`) | under 60 min | not measured to the end: build stages 40 min, checks unfinished after 49 more min on cores shared with other sessions (load 15-20 on 8 cores); run stopped | `git clone -b infra <repo> c && cd c && time taskset -c 0,1 bash .ci/run` |
