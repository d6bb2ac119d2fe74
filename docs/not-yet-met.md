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
| stated lowest supply of every cell (issue 9: every corner of the bench toggles and >= 98 % of 50 mismatch samples at tt) | written by `make` to `reports/stated_supply.csv`, read by the README, the Liberty comment and `tests/check_toggle.tcl` | not generated yet: the 9-corner sweep did not finish in the bench session on the shared machine (load ~20 on 8 cores; tt_027C alone 33 min wall, ss_027C 41 min); done: tt, ss, sf, fs at 27 C; until it exists `tests/check_toggle.tcl` fails for every cell | `make BENCH_JOBS=2` (then `make test`) |
| lowest toggling supply of every hamsff cell against kit dfxtp_1 (issue 9) | at or below dfxtp_1 at every bench corner | tt_027C 0.25-0.40 V against 0.15 V; ss_027C 0.375-0.475 V against 0.25 V; sf_027C 0.50-0.575 V against 0.425 V; 0 of 6 cells meet it | `make reports/topology.md` ("Lowest supply that toggles") |
| energy per cycle at 0.5 V, tt_027C (issue 9) | plain cells at or below dfxtp_1 (3.89 fJ), set/reset cells at or below dfrtp_1 (3.80 fJ) | plain 8.83-12.3 fJ, set/reset 10.7-14.2 fJ (period 50 FO4) | `make reports/topology.md` (per-corner table, tt_027C) |
| minimum-energy point, tt_027C (issue 9) | each cell's at or below the kit's (dfxtp_1 1.97 fJ at 0.325 V) | 8.83-14.2 fJ at 0.475-0.5 V | `make reports/topology.md` (per-corner table, tt_027C) |
