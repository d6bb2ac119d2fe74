# Figures not yet met

Targets of the specification that a measurement does not yet reach, and every cell and check of
the specification not yet built. `make test` prints this table after its summary; the list is
empty only when everything is built and met.

A row excuses only what it states. Its `checks` are the results it may excuse, named as `make
test` prints them (`{a,b}` stands for each word); its `bound` is the miss it states, as clauses
on what those results measure (scripts/not_yet_met.tcl). A failed result passes only when a row
names it and every clause on a quantity it measured holds; a Liberty miss on the optimistic side
is never excused. A row whose result passes outright, or does not run, fails as stale: the miss
is gone, so the row must go.

| figure | target | measured | bound | checks | command |
|---|---|---|---|---|---|
| block hold at ss_025C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -23073.2 ns (removal of SET_B at a dfbbp_c2mos, library removal 23073.4 ns; the kit logic is timed with sky130_fd_sc_hd__ss_n40C_1v28, the kit ships no hd Liberty below 1.28 V) | `hold_wns_ns >= -23073.5` | `check_block: block-sta-ss_025C_0v50-hold-met` | `tclsh tests/check_block.tcl` |
| block hold at ff_125C_0v50 | hold WNS >= 0 ns at the 0.5 V check period (1 ms) | -51.8 ns (removal of SET_B at a dfbbp_c2mos, library removal 52.0 ns; kit logic timed with sky130_fd_sc_hd__ss_n40C_1v28 for the same reason) | `hold_wns_ns >= -52.0` | `check_block: block-sta-ff_125C_0v50-hold-met` | `tclsh tests/check_block.tcl` |
| area and density, hamsff__dfxtp_tg_1 | area at most 1.0x `sky130_fd_sc_hd__dfxtp_1` (20.02 um2); at least 1.199 transistors per um2 (dfxtp_1: 24 on 20.02 um2) | 35.03 um2 (1.750x), 0.571 per um2. What limits it: the column generator gives every contact and gate column a li1 strip at 0.34 um pitch, and inverter outputs cross the gap between the bands on li1 beside the gate-contact pads, so no column pair may come closer | `area_ratio <= 1.75; transistors_per_um2 >= 0.5709` | `check_targets: {area,density}_hamsff__dfxtp_tg_1` | `make reports/cells.md`; `tclsh tests/check_targets.tcl` |
| area and density, hamsff__dfxtp_c2mos_1 | area at most 1.0x `sky130_fd_sc_hd__dfxtp_1`; at least 1.199 transistors per um2 | 40.04 um2 (2.000x), 0.599 per um2; same limit | `area_ratio <= 2; transistors_per_um2 >= 0.5994` | `check_targets: {area,density}_hamsff__dfxtp_c2mos_1` | `make reports/cells.md`; `tclsh tests/check_targets.tcl` |
| area and density, hamsff__dfxtp_nand_1 | area at most 1.3x `sky130_fd_sc_hd__dfxtp_1` (26.03 um2); at least 1.199 transistors per um2 | 52.55 um2 (2.625x), 0.647 per um2; same limit | `area_ratio <= 2.625; transistors_per_um2 >= 0.647` | `check_targets: {area,density}_hamsff__dfxtp_nand_1` | `make reports/cells.md`; `tclsh tests/check_targets.tcl` |
| area and density, hamsff__dfbbp_tg_1 | area at most 1.0x `sky130_fd_sc_hd__dfbbp_1` (32.53 um2); at least 1.199 transistors per um2 | 47.55 um2 (1.462x), 0.589 per um2; same limit | `area_ratio <= 1.462; transistors_per_um2 >= 0.5889` | `check_targets: {area,density}_hamsff__dfbbp_tg_1` | `make reports/cells.md`; `tclsh tests/check_targets.tcl` |
| area and density, hamsff__dfbbp_c2mos_1 | area at most 1.0x `sky130_fd_sc_hd__dfbbp_1`; at least 1.199 transistors per um2 | 70.07 um2 (2.154x), 0.485 per um2: its glitch fix adds a RESET_B gate that found a met1 track only at the row end | `area_ratio <= 2.154; transistors_per_um2 >= 0.4852` | `check_targets: {area,density}_hamsff__dfbbp_c2mos_1` | `make reports/cells.md`; `tclsh tests/check_targets.tcl` |
| area and density, hamsff__dfbbp_nand_1 | area at most 1.0x `sky130_fd_sc_hd__dfbbp_1`; at least 1.199 transistors per um2 | 55.05 um2 (1.692x), 0.836 per um2; same limit | `area_ratio <= 1.692; transistors_per_um2 >= 0.8356` | `check_targets: {area,density}_hamsff__dfbbp_nand_1` | `make reports/cells.md`; `tclsh tests/check_targets.tcl` |
| lowest toggling supply against the kit, hamsff__dfxtp_tg_1 | at or below `sky130_fd_sc_hd__dfxtp_1` (extracted from the kit's GDS as the cells are, same session) at every bench corner | met at every corner but tt_125C: 0.175 V against 0.15 V | `above_kit_v <= 0.025` | `check_targets: supply_vs_kit_hamsff__dfxtp_tg_1_tt_125C` | `make reports/topology.md` (per-corner tables); `tclsh tests/check_targets.tcl` |
| lowest toggling supply against the kit, hamsff__dfxtp_c2mos_1 | as above | met at every corner but tt_125C: 0.20 V against 0.15 V | `above_kit_v <= 0.05` | `check_targets: supply_vs_kit_hamsff__dfxtp_c2mos_1_tt_125C` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| lowest toggling supply against the kit, hamsff__dfxtp_nand_1 | as above | met at tt, fs and ss_125C; above the kit by 0.20 V (ss), 0.05 (ff), 0.025 (sf), 0.225 (tt_n40C), 0.425 (ss_n40C: 0.80 V against 0.375), 0.125 (tt_125C) | `above_kit_v <= 0.425` | `check_targets: supply_vs_kit_hamsff__dfxtp_nand_1_{ss_027C,ff_027C,sf_027C,tt_n40C,ss_n40C,tt_125C}` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| lowest toggling supply against the kit, hamsff__dfbbp_tg_1 | as above | above the kit by 0.05 V at fs (0.575 V against 0.525), 0.075 at tt_125C, 0.025 at ss_125C | `above_kit_v <= 0.075` | `check_targets: supply_vs_kit_hamsff__dfbbp_tg_1_{fs_027C,tt_125C,ss_125C}` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| lowest toggling supply against the kit, hamsff__dfbbp_c2mos_1 | as above | above the kit by 0.275 V at fs (0.80 V against 0.525), 0.075 at tt_125C, 0.025 at ss_125C | `above_kit_v <= 0.275` | `check_targets: supply_vs_kit_hamsff__dfbbp_c2mos_1_{fs_027C,tt_125C,ss_125C}` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| lowest toggling supply against the kit, hamsff__dfbbp_nand_1 | as above | met only at fs; above the kit by 0.10 V (tt), 0.15 (ss), 0.075 (ff), 0.025 (sf), 0.175 (tt_n40C), 0.225 (ss_n40C: 0.60 V against 0.375), 0.175 (tt_125C), 0.05 (ss_125C) | `above_kit_v <= 0.225` | `check_targets: supply_vs_kit_hamsff__dfbbp_nand_1_{tt_027C,ss_027C,ff_027C,sf_027C,tt_n40C,ss_n40C,tt_125C,ss_125C}` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| best TG and C2MOS cell at every corner | the best cell of each topology toggles at or below 0.30 V at every corner | 0.375 V (dfxtp_tg_1 and dfxtp_c2mos_1 at ss_n40C; 0.30 V at tt_n40C) | `supply_v <= 0.375` | `check_targets: best_supply_{tg,c2mos}` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| best NAND cell at every corner | the best NAND cell toggles at or below 0.30 V at every corner | 0.60 V (dfbbp_nand_1 at ss_n40C; dfxtp_nand_1 0.80 V there) | `supply_v <= 0.6` | `check_targets: best_supply_nand` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| best NAND cell against the kit's worst corner | at least 50 mV below kit dfxtp_1 at its worst corner: at most 0.475 V (kit 0.525 V at fs_027C) | 0.60 V (dfbbp_nand_1, its worst corner ss_n40C) | `supply_v <= 0.6` | `check_targets: nand_below_kit` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| NAND-MSFF at tt, hamsff__dfbbp_nand_1 | every NAND cell toggles down to 0.15 V at tt | 0.25 V (dfxtp_nand_1 meets it: 0.15 V) | `supply_v <= 0.25` | `check_targets: nand_tt_supply_hamsff__dfbbp_nand_1` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| energy and minimum-energy point, hamsff__dfxtp_tg_1 | at 0.5 V tt_027C (period 64.6 us) energy per cycle at most 0.9x dfxtp_1's (7.49 fJ: 6.74 fJ), extracted alike in the same session; minimum-energy point at most 0.9x dfxtp_1's (2.62 fJ: 2.36 fJ) | 8.39 fJ (1.120x); 2.88 fJ (1.100x). CLK->Q met (0.989x). What limits it, for every TG and C2MOS cell: with every device at the 0.42 um floor the cells still draw 0.945-1.32x their kit reference (docs/devices.md, "Energy: widths per role on the extracted cells"); half of the energy is the wiring and junctions of the 0.34 um column pitch, which the layout at the contacted pitch removes | `energy_ratio <= 1.12; mep_ratio <= 1.1` | `check_targets: {energy,mep}_hamsff__dfxtp_tg_1` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| energy, minimum-energy point and CLK->Q, hamsff__dfxtp_c2mos_1 | as above; CLK->Q rise and fall at most dfxtp_1's (4.83 / 4.83 us) | 9.23 fJ (1.232x); 3.03 fJ (1.157x); 5.82 / 4.79 us (1.206x) | `energy_ratio <= 1.232; mep_ratio <= 1.157; clkq_ratio <= 1.206` | `check_targets: {energy,mep,clkq}_hamsff__dfxtp_c2mos_1` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| energy and minimum-energy point, hamsff__dfxtp_nand_1 | the NAND cells at most 1.2x dfxtp_1's energy and minimum-energy point (8.99 fJ; 3.14 fJ) | 11.2 fJ (1.495x); 7.19 fJ at 0.375 V (2.745x). CLK->Q met (0.446x) | `energy_ratio <= 1.495; mep_ratio <= 2.745` | `check_targets: {energy,mep}_hamsff__dfxtp_nand_1` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| energy, minimum-energy point and CLK->Q, hamsff__dfbbp_tg_1 | energy per cycle and minimum-energy point at most 0.9x dfrtp_1's (7.62 fJ: 6.86 fJ; 2.61 fJ: 2.35 fJ); CLK->Q at most dfxtp_1's | 9.59 fJ (1.258x); 3.21 fJ (1.232x); 5.37 / 4.18 us (1.113x) | `energy_ratio <= 1.258; mep_ratio <= 1.232; clkq_ratio <= 1.113` | `check_targets: {energy,mep,clkq}_hamsff__dfbbp_tg_1` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| energy, minimum-energy point and CLK->Q, hamsff__dfbbp_c2mos_1 | as above | 11.5 fJ (1.506x); 3.54 fJ (1.357x); 7.00 / 6.23 us (1.450x) | `energy_ratio <= 1.506; mep_ratio <= 1.357; clkq_ratio <= 1.45` | `check_targets: {energy,mep,clkq}_hamsff__dfbbp_c2mos_1` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| energy and minimum-energy point, hamsff__dfbbp_nand_1 | the NAND cells at most 1.2x dfrtp_1's (9.14 fJ; 3.13 fJ) | 11.9 fJ (1.557x); 8.01 fJ at 0.375 V (3.075x). CLK->Q met (0.509x) | `energy_ratio <= 1.557; mep_ratio <= 3.075` | `check_targets: {energy,mep}_hamsff__dfbbp_nand_1` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| NAND-MSFF toggling monotonic in the supply, hamsff__dfxtp_nand_1 | at every bench corner no supply at or below 0.6 V toggles below one that failed | toggles again below a failing supply at ss_027C (fails at 0.35 V, toggles at 0.325-0.25 V), tt_n40C (fails at 0.5 V, toggles at 0.45 and 0.425 V) and ss_n40C (fails at 0.6 V, toggles at 0.575 V): a static hazard of the gated latches (docs/devices.md, "The NAND-MSFF"). What is left: the hvt pfets that remove it (candidate h6: monotonic at every corner, stated 0.375 V) are drawn and benched, but the characteriser's pulse searches clock in with a pulse sized by the faster Q edge and fail on the slower one (the same page) | `toggles_again <= 4` | `check_targets: nand_monotonic_hamsff__dfxtp_nand_1_{ss_027C,tt_n40C,ss_n40C}` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| NAND-MSFF toggling monotonic in the supply, hamsff__dfbbp_nand_1 | as above | toggles again below a failing supply at tt_027C (fails at 0.225 V, toggles at 0.175 V), ss_027C (0.3 V; 0.25 V) and tt_n40C (0.45 V; 0.425 and 0.4 V) | `toggles_again <= 2` | `check_targets: nand_monotonic_hamsff__dfbbp_nand_1_{tt_027C,ss_027C,tt_n40C}` | `make reports/topology.md`; `tclsh tests/check_targets.tcl` |
| every cell in the Liberty at ss_n40C_0v50 | each cell characterised at every low-voltage corner | hamsff__dfxtp_nand_1 and hamsff__dfbbp_nand_1 are left out of lib/hamsff__ss_n40C_0v50.lib: at the slowest clock slew, min_pulse_width, hold and setup searches find no pass/fail bracket up to seconds; their stated lowest supplies are 0.80 and 0.60 V | `stated_supply_v >= 0.6` | `check_liberty: liberty_left_out_hamsff__{dfxtp_nand_1,dfbbp_nand_1}_ss_n40C_0v50` | `make liberty` (build/char/ss_n40C_0v50/<cell>/<cell>.fail, lib/manifest.txt) |
| Liberty setup accuracy, hamsff__dfxtp_c2mos_1 | the independent bench captures at the file's setup + res and not at setup - res | D falling (and D rising at tt_025C_0v50): at setup - res the bench still captures (push-out 5.1-9.1 %, below the 10 % of a failed capture); at setup - 3 res it does not (at - 2 res it still captures at ss_025C_0v60): pessimistic by more than 1 and at most 3 resolutions | `pessimistic_res <= 3` | `check_liberty: liberty_acc_setup_hamsff__dfxtp_c2mos_1_{tt_025C_0v60,ss_025C_0v60,ff_025C_0v60,tt_025C_0v50,ss_025C_0v50,ff_025C_0v50}` | `tclsh tests/check_liberty.tcl` |
| Liberty setup accuracy, hamsff__dfbbp_c2mos_1 | as above | D falling at tt_025C_0v60, ss_025C_0v60, ff_025C_0v60, tt_025C_0v50, ss_025C_0v50 and D rising at ff_125C_0v50: at setup - res the bench still captures (push-out 6.1-9.6 %); at setup - 3 res it does not (at - 2 res it still captures at tt_025C_0v60, ss_025C_0v60 and ss_025C_0v50): pessimistic by more than 1 and at most 3 resolutions | `pessimistic_res <= 3` | `check_liberty: liberty_acc_setup_hamsff__dfbbp_c2mos_1_{tt_025C_0v60,ss_025C_0v60,ff_025C_0v60,tt_025C_0v50,ss_025C_0v50,ff_125C_0v50}` | `tclsh tests/check_liberty.tcl` |
| Liberty setup and hold accuracy, hamsff__dfxtp_tg_1 at 0.40 V | as above | setup (D rising) at tt_025C_0v40 and ss_025C_0v40 (push-out 8.9 and 7.6 % at setup - res), hold (D falling) at ss_025C_0v40 and ff_025C_0v40 (2.7 and 9.1 %): at the file's value - 2 res the bench no longer captures: pessimistic by more than 1 and at most 2 resolutions | `pessimistic_res <= 2` | `check_liberty: liberty_acc_setup_hamsff__dfxtp_tg_1_{tt_025C_0v40,ss_025C_0v40}`, `check_liberty: liberty_acc_hold_hamsff__dfxtp_tg_1_{ss_025C_0v40,ff_025C_0v40}` | `tclsh tests/check_liberty.tcl` |
| Liberty setup and hold accuracy at ss_n40C_0v50 | setup and hold within res | the bench finds no reference CLK->Q (Q did not switch with D far from the edge, its clock at a 2.3 ms slew); CLK->Q there is within 3 % for all four cells | `unmeasured == no_reference_clkq` | `check_liberty: liberty_acc_{setup,hold}_hamsff__{dfxtp_tg_1,dfbbp_tg_1,dfxtp_c2mos_1,dfbbp_c2mos_1}_ss_n40C_0v50` | `tclsh tests/check_liberty.tcl` |
| Liberty tables grow with the load at ss_n40C_0v50 | every delay and transition table grows with the load | at the slowest input slews (3.1-19 ms) a delay falls from one load to the next or a transition from the lightest to the heaviest load: dfbbp_c2mos_1 RESET_B->Q cell_fall (3 places) and fall_transition (3), SET_B->Q fall_transition (1); dfbbp_tg_1 CLK->Q cell_fall (4), RESET_B->Q cell_fall (2), SET_B->Q fall_transition (1); dfxtp_c2mos_1 CLK->Q cell_fall (3) and cell_rise (1); dfxtp_tg_1 CLK->Q cell_fall (5); the largest fall 24.9 % (dfbbp_tg_1 SET_B->Q fall_transition at the slowest slew, 19.2 ms) | `falls <= 7; largest_fall_pct <= 24.891` | `check_liberty: liberty_monotonic_hamsff__{dfxtp_tg_1,dfbbp_tg_1,dfxtp_c2mos_1,dfbbp_c2mos_1}_ss_n40C_0v50` | `tclsh tests/check_liberty.tcl` |
| `make test` on two cores with every cell of the specification | at most 60 min on 2 cores with the 18 cells (drive strengths 1, 2 and 4) | 6 cells measured at 4ab69ff: 34.6 min wall, 56.0 min CPU, 1338 checks (reports/make_test_time.csv; the other six cores busy with a second test run); the projection by part of the 607ea80 run (44.8 min: 18 cells about 120 min) scaled to this one: 18 cells about 95 min. What limits it: every part grows with the cell count: the Liberty selection (one full characterisation per cell), the per-cell functional simulation, the independent accuracy bench and the toggle check | `cells == 6; wall_min <= 34.6` | `check_targets: make_test_two_cores` | `git clone -q . ../ci-clone && cd ../ci-clone && taskset -c 0,1 /usr/bin/time bash .ci/run` (README, Time) |
| drive strengths 2 and 4 of the plain flip-flops | `hamsff__dfxtp_{tg,c2mos,nand}_{2,4}`, each with every view and check of the drive-1 cells | not built | `built == no` | `check_targets: spec_cell_hamsff__dfxtp_{tg,c2mos,nand}_{2,4}` | `cells/<cell>/` (`tclsh tests/check_targets.tcl`) |
| drive strengths 2 and 4 of the set/reset flip-flops | `hamsff__dfbbp_{tg,c2mos,nand}_{2,4}`, each with every view and check of the drive-1 cells | not built | `built == no` | `check_targets: spec_cell_hamsff__dfbbp_{tg,c2mos,nand}_{2,4}` | `cells/<cell>/` (`tclsh tests/check_targets.tcl`) |
| Liberty power, leakage and capacitance against an independent bench | every internal power, leakage and pin capacitance entry type compared with a bench that shares nothing with the characteriser, at every corner | not built: nothing independent reads these entries | `built == no` | `check_targets: spec_check_liberty_power_bench` | `tests/check_liberty_power.tcl` |
| every Liberty timing entry type at every corner | CLK->Q, SET_B->Q and RESET_B->Q, setup and hold, recovery and removal, min_pulse_width and the arcs' sense and type against an independent bench at every corner, one verdict per cell | not built: the bench holds CLK->Q at three corners and setup and hold at the middle of their tables | `built == no` | `check_targets: spec_check_liberty_every_entry` | `tests/check_liberty_entries.tcl` |
| state retention, Q watched continuously, each corner its own result | state held with the clock stopped in either phase; Q within 10 % of its rail between edges on every cell; every corner of the functional, glitch, retention and toggle checks a named result | not built | `built == no` | `check_targets: spec_check_retention_and_corners` | `tests/check_retention.tcl` |
| block timed as sign-off | per timing corner its RC corner, derates from the mismatch run, max_transition and max_capacitance judged, the SDC held to the specification's table | not built: one SPEF for every corner, no derate | `built == no` | `check_targets: spec_check_block_signoff_corners` | `tests/check_signoff.tcl` |
