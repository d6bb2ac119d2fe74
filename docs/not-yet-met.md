# Figures not yet met

Targets from the issues that a measurement does not yet reach. `make test` prints this
table after its summary; a figure is listed here instead of being skipped or passed by a
check that cannot fail.

| figure | target | measured | command |
|---|---|---|---|
| block hold at tt_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -2405.4 ns (removal of SET_B at a dfbbp_tg, library removal 2405.5 ns; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `tclsh tests/check_block.tcl` (block-sta-tt_025C_0v50-hold-not-met-is-listed) |
| block hold at ss_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -15752.9 ns (removal of SET_B at a dfbbp_c2mos, library removal 15753 ns; kit logic timed with sky130_fd_sc_hd__ss_n40C_1v28 for the same reason) | `tclsh tests/check_block.tcl` (block-sta-ss_025C_0v50-hold-not-met-is-listed) |
| committed files a first `make` on a clean clone changes | 0 (issue 13: no wall times in committed files) | 1, wall-time fields only: `reports/liberty.md` (char/report.tcl wall/CPU columns and totals); the bench's session times now go to `build/logs/bench_times.txt` | `git clone -b infra <repo> c && cd c && make && git status --short` |
| `make test` on a clean clone, two cores (`taskset -c 0,1 bash .ci/run`) | under 60 min | not measured to the end: build stages 40 min, checks unfinished after 49 more min on cores shared with other sessions (load 15-20 on 8 cores); run stopped | `git clone -b infra <repo> c && cd c && time taskset -c 0,1 bash .ci/run` |
| cell area, plain TG and C2MOS cells (issue 10) | <= 20.02 um2 (1.0x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_tg_1` 35.03 um2 (1.75x, 15.01 over), `hamsff__dfxtp_c2mos_1` 40.04 um2 (2.00x, 20.02 over); limit: the column generator gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads, so no column pair may come closer (a rule-driven compaction of the column gaps left all six widths unchanged) | `make reports/cells.md` (scripts/report_cells.tcl) |
| cell area, plain NAND cell (issue 10) | <= 26.03 um2 (1.3x `sky130_fd_sc_hd__dfxtp_1`) | `hamsff__dfxtp_nand_1` 52.55 um2 (2.62x, 26.52 over); same limit | `make reports/cells.md` |
| cell area, set/reset cells (issue 10) | <= 32.53 um2 (1.0x `sky130_fd_sc_hd__dfbbp_1`) | `hamsff__dfbbp_tg_1` 47.55 (1.46x), `hamsff__dfbbp_c2mos_1` 70.07 (2.15x: its glitch fix adds a RESET_B gate that found a met1 track only at the row end), `hamsff__dfbbp_nand_1` 55.05 um2 (1.69x); same limit | `make reports/cells.md` |
| transistors per um2, every cell (issue 10) | >= 1.20 (`sky130_fd_sc_hd__dfxtp_1`: 24 on 20.02 um2) | 0.57 (dfxtp_tg), 0.60 (dfxtp_c2mos), 0.65 (dfxtp_nand), 0.59 (dfbbp_tg), 0.49 (dfbbp_c2mos), 0.84 (dfbbp_nand); same limit | `make reports/cells.md` |
| lowest toggling supply at tt, C2MOS and NAND cells (hand-written schematics, chosen devices, issue 9) | at or below kit dfxtp_1 (0.150 V, same session) | dfxtp/dfbbp_c2mos 0.175 V; dfxtp_nand 0.250 V, dfbbp_nand 0.225 V | `tclsh study/run.tcl study/cand_final.tcl tt build/study/final -supplies "0.5 0.45 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225 0.2 0.175 0.15 0.125" && tclsh study/report.tcl build/study/final` |
| lowest toggling supply at ss, ff, tt 125 C, ss 125 C, NAND cells (schematics) | at or below kit dfxtp_1 (ss 0.25, ff 0.15, tt 125 C 0.20, ss 125 C 0.20 V) | dfxtp / dfbbp_nand: ss 0.30 / 0.40, ff 0.20 / 0.20, tt 125 C 0.30 / 0.40, ss 125 C 0.25 / 0.30 V | as above with `ss` / `ff` and `-supplies "0.5 0.4 0.35 0.3 0.25 0.2 0.15"`, `tt_125` / `ss_125` with `-supplies "0.5 0.4 0.3 0.25 0.2"` |
| best C2MOS and NAND cell at or below 0.30 V at every corner (schematics) | 0.30 V | C2MOS 0.325 V (sf), NAND 0.375 V (dfxtp, sf) / 0.40 V (dfbbp, ss and tt 125 C) | as above with `sf` |
| NAND-MSFF lowest supply at tt (schematics) | 0.15 V | 0.250 V (dfxtp_nand), 0.225 V (dfbbp_nand) | as above (tt) |
| energy per cycle at 0.5 V tt (schematics) | at or below kit dfxtp_1 3.86 fJ / dfrtp_1 3.76 fJ | TG 4.48 / 4.61 fJ, C2MOS 4.44 / 4.55 fJ, NAND 6.41 / 6.61 fJ | as above (tt) |
| minimum-energy point energy at tt (schematics) | at or below the kit's (1.97 / 1.93 fJ at 0.325 V) | TG 2.26 / 2.35 fJ, C2MOS 2.16 / 2.25 fJ, NAND 4.44 / 4.82 fJ | as above (tt) |
| lowest supply at tt and ss -40 C (schematics) | measured | not measured: bench/fo4.tcl finds no FO4 delay below 0.5 V at -40 C | `tclsh study/run.tcl study/cand_final.tcl tt_m40 build/study/final -supplies "0.5 0.4 0.3 0.25 0.2"` |
| stated lowest supply of every cell (issue 9: every corner of the bench toggles and >= 98 % of 50 mismatch samples at tt) | written by `make` to `reports/stated_supply.csv`, read by the README, the Liberty comment and `tests/check_toggle.tcl` | not generated yet: the 9-corner sweep did not finish in the bench session on the shared machine (load ~20 on 8 cores; tt_027C alone 33 min wall, ss_027C 41 min); done: tt, ss, sf, fs at 27 C; until it exists `tests/check_toggle.tcl` fails for every cell | `make BENCH_JOBS=2` (then `make test`) |
| lowest toggling supply of every hamsff cell against kit dfxtp_1 (issue 9) | at or below dfxtp_1 at every bench corner | tt_027C 0.25-0.40 V against 0.15 V; ss_027C 0.375-0.475 V against 0.25 V; sf_027C 0.50-0.575 V against 0.425 V; 0 of 6 cells meet it | `make reports/topology.md` ("Lowest supply that toggles") |
| energy per cycle at 0.5 V, tt_027C (issue 9) | plain cells at or below dfxtp_1 (3.89 fJ), set/reset cells at or below dfrtp_1 (3.80 fJ) | plain 8.83-12.3 fJ, set/reset 10.7-14.2 fJ (period 50 FO4) | `make reports/topology.md` (per-corner table, tt_027C) |
| minimum-energy point, tt_027C (issue 9) | each cell's at or below the kit's (dfxtp_1 1.97 fJ at 0.325 V) | 8.83-14.2 fJ at 0.475-0.5 V | `make reports/topology.md` (per-corner table, tt_027C) |
