# Liberty characterisation

Written by `make liberty` (char/report.tcl) from the results of `char/char.tcl`; the Liberty files are
`lib/hamsff__<corner>.lib`, one per corner of `hamsff::liberty_corners` in `tech/hamsff_tech.tcl`.

## Method

- Netlists: each cell's Magic-extracted R+C netlist (`build/cells/<cell>/<cell>_rc.spice`); the kit cells
  `sky130_fd_sc_hd__dfxtp_1` and `__dfrtp_1` from the kit's `libs.ref/sky130_fd_sc_hd/spice` netlist, by the same code.
- One ngspice session per cell and corner (`char/char.tcl`): PWL sources whose corners are `.param`s, set with
  `alterparam` + `reset` per transient; searches bisect inside the `.control` script. Options
  `method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15`, maximum time step T/200 (T/100 inside the searches), one OpenMP thread.
- Thresholds: delays 50 % of VDD, transitions 20-80 %; input ramps are linear with the stated 20-80 % time.
- Setup, hold, recovery and CLK min_pulse_width: bisection (6 steps) on a
  **10 % CLK->Q push-out** criterion at the middle load: the delay may grow by at most
  10 % over its value with the data far from the edge, and Q must end at the model's value.
  Removal: Q must not cross 50 % after the release.  Constraint tables are indexed by the clock slew; the data
  (or async) pin has the middle slew.  Window -(d+W)..2(d+W) with d the CLK->Q delay at that clock slew and W the two
  input ramps (0-100 %), so the resolution is 3(d+W)/2^6 (about 5 % of d+W); values are grid points.
- Internal power (pJ): VPWR energy at the edge less leakage over the window; for the CLK->Q arc also less C_load*VDD^2
  for a rising Q and less the energy of a CLK rise that leaves Q alone (which is the CLK pin's rise_power).
- Leakage: VPWR current averaged in each state of (CLK, D, SET_B, RESET_B, Q) reached by a clocked sequence.
- Set/reset cells: the ff group has clear "RESET_B'" and preset "SET_B'"; clear_preset_var1/2 give Q with both low as the
  cell's Verilog model does (char/char.tcl asks the model through iverilog; the leakage states check the netlist agrees).
  Arcs: CLK->Q, RESET_B->Q (clear), SET_B->Q (preset), recovery/removal of each against CLK.  Not modelled: Q falling when
  SET_B is released while RESET_B is still low.
- Kit cells: their netlist in libs.ref has devices only, no wiring parasitics, while the hamsff netlists are Magic R+C
  extractions; the kit's own Liberty (shown where the kit ships the corner) was not made by this code (its method is not stated here).
  The kit ships no Liberty below 1.28 V, so the 0.5 V rows have only this code's figures.
- Determinism: a second session of hamsff__dfbbp_nand_1 at ss_025C_0v50 (and earlier of hamsff__dfbbp_tg_1 at tt_025C_0v50), run while the batch ran, gave byte-identical cell groups
  (checked by hand; `make test` compares a fresh characterisation with the committed files line by line).
- Numbers are printed with 4 significant digits; ngspice's own output has 6.

## Corners and indices

| corner | models, temp, VDD | T (ns) | slews (ns) | loads (pF) | default_max_transition (ns) |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt, 25 C, 1.80 V | 3 | 0.02, 0.15, 0.6 | 0.002, 0.015, 0.06 | 1.5 |
| ss_100C_1v60 | ss, 100 C, 1.60 V | 6 | 0.04, 0.3, 1.2 | 0.002, 0.015, 0.06 | 3.0 |
| tt_025C_0v50 | tt, 25 C, 0.50 V | 25000 | 50, 800, 5000 | 0.002, 0.015, 0.06 | 15000 |
| ss_025C_0v50 | ss, 25 C, 0.50 V | 75000 | 150, 2400, 15000 | 0.002, 0.015, 0.06 | 45000 |

time_unit is 1ns at every corner (the largest unit Liberty defines); at 0.5 V values run to 10^4 ns.

## tt_025C_1v80

CLK->Q at CLK slew 0.15 ns and load 0.015 pF; setup and hold at CLK slew 0.02 ns and D slew 0.15 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.4371 | 0.3831 | 0.2254 | -0.06859 | 2.231 | 28.65 | 63 / 63 |
| hamsff__dfbbp_nand_1 | this code | 0.2969 | 0.3345 | 0.268 | -0.1478 | 9.033 | 51.15 | 108 / 108 |
| hamsff__dfbbp_tg_1 | this code | 0.3877 | 0.3372 | 0.1277 | 0.04562 | 2.233 | 16.88 | 49 / 49 |
| hamsff__dfxtp_c2mos_1 | this code | 0.3965 | 0.2956 | 0.1948 | -0.05928 | 2.455 | 21.9 | 29 / 28 |
| hamsff__dfxtp_nand_1 | this code | 0.2578 | 0.2825 | 0.2954 | -0.08439 | 7.752 | 15.64 | 43 / 42 |
| hamsff__dfxtp_tg_1 | this code | 0.3428 | 0.2623 | 0.1114 | 0.03977 | 2.447 | 1.294 | 22 / 21 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.3229 | 0.251 | 0.1552 | -0.05433 | 1.333 | 3.742 | 15 / 15 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.4165 | 0.3745 | 0.1625 | -0.05664 | 1.794 | 0.008439 | |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.3235 | 0.2964 | 0.144 | -0.03387 | 1.333 | 3.295 | 21 / 21 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.431 | 0.449 | 0.1659 | -0.06026 | 1.788 | 0.01165 | |

## ss_100C_1v60

CLK->Q at CLK slew 0.3 ns and load 0.015 pF; setup and hold at CLK slew 0.04 ns and D slew 0.3 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.6791 | 0.6329 | 0.3976 | -0.121 | 2.198 | 24.82 | 64 / 64 |
| hamsff__dfbbp_nand_1 | this code | 0.4758 | 0.5873 | 0.4413 | -0.2715 | 8.925 | 44.66 | 110 / 110 |
| hamsff__dfbbp_tg_1 | this code | 0.5961 | 0.5617 | 0.2276 | 0.03251 | 2.196 | 19.53 | 50 / 50 |
| hamsff__dfxtp_c2mos_1 | this code | 0.6146 | 0.4881 | 0.302 | -0.1057 | 2.418 | 18.97 | 25 / 25 |
| hamsff__dfxtp_nand_1 | this code | 0.4064 | 0.4898 | 0.4485 | -0.201 | 7.668 | 22.27 | 40 / 40 |
| hamsff__dfxtp_tg_1 | this code | 0.5245 | 0.4333 | 0.1998 | 0.07135 | 2.408 | 7.582 | 20 / 20 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.5421 | 0.4417 | 0.2859 | -0.1001 | 1.288 | 1.88 | 15 / 15 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.8571 | 0.762 | 0.3727 | -0.1303 | 1.657 | 14.65 | |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.549 | 0.5217 | 0.3115 | -0.109 | 1.289 | 1.969 | 21 / 21 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.8714 | 0.9484 | 0.3805 | -0.1344 | 1.693 | 18.85 | |

## tt_025C_0v50

CLK->Q at CLK slew 800 ns and load 0.015 pF; setup and hold at CLK slew 50 ns and D slew 800 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 1042 | 1018 | 703.4 | -397.6 | 1.739 | 0.01711 | 57 / 57 |
| hamsff__dfbbp_nand_1 | this code | 854 | 1099 | 738.4 | -539.6 | 7.568 | 0.03295 | 99 / 98 |
| hamsff__dfbbp_tg_1 | this code | 954.8 | 950.5 | 675.3 | 500.2 | 1.744 | 0.01962 | 47 / 47 |
| hamsff__dfxtp_c2mos_1 | this code | 974.5 | 842.9 | 638.7 | -386 | 1.964 | 0.01313 | 24 / 24 |
| hamsff__dfxtp_nand_1 | this code | 750 | 941.2 | 767.6 | -507.5 | 6.467 | 0.02776 | 36 / 36 |
| hamsff__dfxtp_tg_1 | this code | 879.8 | 790.1 | 562.5 | 537 | 1.957 | 0.01439 | 18 / 18 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 5217 | 2988 | 2294 | -603.7 | 0.8871 | 0.0001688 | 15 / 15 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 5213 | 3158 | 2206 | -630.4 | 0.8875 | 0.0001719 | 20 / 20 |

## ss_025C_0v50

CLK->Q at CLK slew 2400 ns and load 0.015 pF; setup and hold at CLK slew 150 ns and D slew 2400 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 3694 | 3850 | 2294 | -997.5 | 1.678 | 0.00259 | 59 / 59 |
| hamsff__dfbbp_nand_1 | this code | 3134 | 4676 | 2712 | -1777 | 7.379 | 0.004937 | 95 / 95 |
| hamsff__dfbbp_tg_1 | this code | 3315 | 3581 | 2188 | 1383 | 1.669 | 0.002862 | 49 / 49 |
| hamsff__dfxtp_c2mos_1 | this code | 3393 | 2898 | 2202 | -957.4 | 1.893 | 0.001944 | 24 / 24 |
| hamsff__dfxtp_nand_1 | this code | 2545 | 3785 | 2450 | -1859 | 6.304 | 0.003993 | 36 / 36 |
| hamsff__dfxtp_tg_1 | this code | 2905 | 2688 | 1773 | 1447 | 1.882 | 0.002017 | 19 / 18 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 3.981e+04 | 1.927e+04 | 2.431e+04 | -2397 | 0.8777 | 9.739e-05 | 13 / 13 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 4.121e+04 | 2.921e+04 | 2.489e+04 | -1991 | 0.8778 | 9.336e-05 | 16 / 16 |

## Time

Characterisation: 1321 s of ngspice sessions over 32 cell/corner runs (mean 41 s each,
measured on the machine that wrote this report, with other jobs sharing it); `make liberty-build` runs CHAR_JOBS=2 at a time.
The hamsff cells alone: 1186 s of session wall time and 1180 s of ngspice CPU time over 24 runs;
on two otherwise idle cores (2 jobs) that is about 9.8 min, what `make test` re-runs from a clean build.
Wall times here are longer than CPU times because other jobs shared the machine.
The kit cells are characterised by `make liberty` only, not by `make test`.

