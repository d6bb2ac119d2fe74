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
  (or async) pin has the middle slew.
- Internal power: VPWR energy at the edge less leakage over the window, less C_load*VDD^2 for a rising Q (pJ).
- Leakage: VPWR current averaged in each state of (CLK, D, SET_B, RESET_B, Q) reached by a clocked sequence.
- Set/reset cells: the ff group has clear "RESET_B'" and preset "SET_B'"; clear_preset_var1/2 give Q with both low as the
  cell's Verilog model does (char/char.tcl asks the model through iverilog; the leakage states check the netlist agrees).
  Arcs: CLK->Q, RESET_B->Q (clear), SET_B->Q (preset), recovery/removal of each against CLK.  Not modelled: Q falling when
  SET_B is released while RESET_B is still low.
- Determinism: two sessions of one cell and corner, run side by side on one machine, give byte-identical cell groups
  (checked by hand; `make test` compares a fresh characterisation with the committed files line by line).
- Numbers are printed with 4 significant digits; ngspice's own output has 6.

## Corners and indices

| corner | models, temp, VDD | T (ns) | search resolution (ns) | slews (ns) | loads (pF) | default_max_transition (ns) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt, 25 C, 1.80 V | 3 | 0.04219 | 0.02, 0.15, 0.6 | 0.002, 0.015, 0.06 | 1.5 |
| ss_100C_1v60 | ss, 100 C, 1.60 V | 6 | 0.08438 | 0.04, 0.3, 1.2 | 0.002, 0.015, 0.06 | 3.0 |
| tt_025C_0v50 | tt, 25 C, 0.50 V | 25000 | 351.6 | 50, 800, 5000 | 0.002, 0.015, 0.06 | 15000 |
| ss_025C_0v50 | ss, 25 C, 0.50 V | 75000 | 1055 | 150, 2400, 15000 | 0.002, 0.015, 0.06 | 45000 |

time_unit is 1ns at every corner (the largest unit Liberty defines); at 0.5 V values run to 10^4 ns.

## tt_025C_1v80

CLK->Q at CLK slew 0.15 ns and load 0.015 pF; setup and hold at CLK slew 0.02 ns and D slew 0.15 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.4372 | 0.3832 | 0.2391 | -0.05625 | 2.232 | 28.5 | 111 / 75 |
| hamsff__dfbbp_nand_1 | this code | 0.2969 | 0.3345 | 0.2812 | -0.1406 | 9.036 | 51.15 | 158 / 116 |
| hamsff__dfbbp_tg_1 | this code | 0.3876 | 0.3371 | 0.1125 | 0.02813 | 2.233 | 16.91 | 89 / 57 |
| hamsff__dfxtp_c2mos_1 | this code | 0.3965 | 0.2956 | 0.1969 | -0.05625 | 2.455 | 21.88 | 52 / 31 |
| hamsff__dfxtp_nand_1 | this code | 0.2578 | 0.2825 | 0.2812 | -0.09844 | 7.753 | 15.64 | 59 / 44 |
| hamsff__dfxtp_tg_1 | this code | 0.3428 | 0.2623 | 0.1125 | 0.07031 | 2.446 | 1.294 | 26 / 22 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.3229 | 0.251 | 0.1547 | -0.01406 | 1.333 | 3.742 | 20 / 19 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.4165 | 0.3745 | 0.1625 | -0.05664 | 1.794 | 0.008439 | |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.3235 | 0.2964 | 0.1547 | -0.05625 | 1.333 | 3.295 | 30 / 27 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.431 | 0.449 | 0.1659 | -0.06026 | 1.788 | 0.01165 | |

## ss_100C_1v60

CLK->Q at CLK slew 0.3 ns and load 0.015 pF; setup and hold at CLK slew 0.04 ns and D slew 0.3 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.6792 | 0.633 | 0.3937 | -0.1125 | 2.198 | 24.83 | 83 / 69 |
| hamsff__dfbbp_nand_1 | this code | 0.4758 | 0.5875 | 0.4781 | -0.1969 | 8.928 | 44.64 | 129 / 108 |
| hamsff__dfbbp_tg_1 | this code | 0.596 | 0.5615 | 0.225 | 0.05625 | 2.196 | 19.53 | 66 / 50 |
| hamsff__dfxtp_c2mos_1 | this code | 0.6146 | 0.4881 | 0.3094 | -0.1125 | 2.418 | 18.97 | 37 / 29 |
| hamsff__dfxtp_nand_1 | this code | 0.4064 | 0.4898 | 0.4781 | -0.1969 | 7.669 | 22.27 | 43 / 38 |
| hamsff__dfxtp_tg_1 | this code | 0.5245 | 0.4333 | 0.225 | 0.05625 | 2.407 | 7.582 | 23 / 21 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.5421 | 0.4417 | 0.3094 | -0.1125 | 1.288 | 1.88 | 21 / 19 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.8571 | 0.762 | 0.3727 | -0.1303 | 1.657 | 14.65 | |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.549 | 0.5217 | 0.3094 | -0.1125 | 1.289 | 1.969 | 29 / 26 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.8714 | 0.9484 | 0.3805 | -0.1344 | 1.693 | 18.85 | |

## tt_025C_0v50

CLK->Q at CLK slew 800 ns and load 0.015 pF; setup and hold at CLK slew 50 ns and D slew 800 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 1042 | 1018 | 937.5 | -117.2 | 1.739 | 0.01711 | 69 / 63 |
| hamsff__dfbbp_nand_1 | this code | 853.9 | 1097 | 937.5 | -468.8 | 7.571 | 0.03295 | 109 / 99 |
| hamsff__dfbbp_tg_1 | this code | 954.7 | 950.3 | 937.5 | 585.9 | 1.744 | 0.01962 | 56 / 51 |
| hamsff__dfxtp_c2mos_1 | this code | 974.5 | 842.9 | 937.5 | -117.2 | 1.964 | 0.01313 | 28 / 25 |
| hamsff__dfxtp_nand_1 | this code | 750 | 940.9 | 937.5 | -468.8 | 6.468 | 0.02776 | 41 / 39 |
| hamsff__dfxtp_tg_1 | this code | 879.8 | 790.1 | 585.9 | 585.9 | 1.957 | 0.01439 | 23 / 22 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 5217 | 2988 | 2344 | -468.8 | 0.8871 | 0.0001688 | 18 / 17 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 5213 | 3158 | 2344 | -468.8 | 0.8875 | 0.0001719 | 26 / 24 |

## ss_025C_0v50

CLK->Q at CLK slew 2400 ns and load 0.015 pF; setup and hold at CLK slew 150 ns and D slew 2400 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | session wall / CPU (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 3694 | 3851 | 2812 | -351.6 | 1.678 | 0.002591 | 68 / 62 |
| hamsff__dfbbp_nand_1 | this code | 3134 | 4675 | 2812 | -1406 | 7.382 | 0.004938 | 102 / 94 |
| hamsff__dfbbp_tg_1 | this code | 3314 | 3581 | 2812 | 1758 | 1.669 | 0.002862 | 53 / 48 |
| hamsff__dfxtp_c2mos_1 | this code | 3393 | 2898 | 2812 | -351.6 | 1.893 | 0.001944 | 28 / 26 |
| hamsff__dfxtp_nand_1 | this code | 2545 | 3785 | 2812 | -1406 | 6.304 | 0.003992 | 40 / 36 |
| hamsff__dfxtp_tg_1 | this code | 2905 | 2688 | 1758 | 1758 | 1.881 | 0.002017 | 22 / 20 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 3.981e+04 | 1.927e+04 | 2.496e+04 | -2461 | 0.8777 | 9.739e-05 | 18 / 16 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 4.121e+04 | 2.921e+04 | 2.496e+04 | -2461 | 0.8778 | 9.336e-05 | 23 / 23 |

## Time

Characterisation: 1700 s of ngspice sessions over 32 cell/corner runs (mean 53 s each,
measured on the machine that wrote this report, with other jobs sharing it); `make liberty-build` runs CHAR_JOBS=2 at a time.
The hamsff cells alone: 1515 s of session wall time and 1243 s of ngspice CPU time over 24 runs;
on two otherwise idle cores (2 jobs) that is about 10.4 min, what `make test` re-runs from a clean build.
Wall times here are longer than CPU times because other jobs shared the machine.
The kit cells are characterised by `make liberty` only, not by `make test`.

