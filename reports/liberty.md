# Liberty characterisation

Written by `make liberty` (char/report.tcl) from the results of `char/char.tcl`; the Liberty files are
`lib/hamsff__<corner>.lib`, one per corner of `hamsff::liberty_corners` in `tech/hamsff_tech.tcl`.

## Method

- Netlists: each cell's Magic-extracted R+C netlist (`build/cells/<cell>/<cell>_rc.spice`); the kit cells
  `sky130_fd_sc_hd__dfxtp_1` and `__dfrtp_1` from the kit's `libs.ref/sky130_fd_sc_hd/spice` netlist, by the same code.
- One ngspice session per cell and corner (`char/char.tcl`): PWL sources whose corners are `.param`s, set with
  `alterparam` + `reset` per transient; searches bisect inside the `.control` script. Options
  `method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15`, maximum time step T/200, one OpenMP thread.
- Thresholds: delays 50 % of VDD, transitions 20-80 %; input ramps are linear with the stated 20-80 % time.
- Setup, hold, recovery and CLK min_pulse_width: bisection (7 steps) on a
  **10 % CLK->Q push-out** criterion at the middle load: the delay may grow by at most
  10 % over its value with the data far from the edge, and Q must end at the model's value.
  Removal: Q must not cross 50 % after the release.  Constraint tables are indexed by the clock slew; the data
  (or async) pin has the middle slew.
- Internal power: VPWR energy at the edge less leakage over the window, less C_load*VDD^2 for a rising Q (pJ).
- Leakage: VPWR current averaged in each state of (CLK, D, SET_B, RESET_B, Q) reached by a clocked sequence.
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

CLK->Q at CLK slew 0.15 ns and load 0.015 pF; setup and hold at that clock and data slew (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | char. time (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfxtp_c2mos_1 | this code | 0.3943 | 0.2936 | 0.1547 | -0.03516 | 2.434 | 22.31 | 48 |
| hamsff__dfxtp_nand_1 | this code | 0.257 | 0.2813 | 0.2602 | -0.07734 | 7.678 | 15.45 | 76 |
| hamsff__dfxtp_tg_1 | this code | 0.3415 | 0.2612 | 0.07031 | 0.07031 | 2.426 | 1.294 | 34 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.3229 | 0.251 | 0.1125 | -0.03516 | 1.333 | 3.574 | 31 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.4165 | 0.3745 | 0.1319 | -0.03908 | 1.794 | 0.008439 | |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.3235 | 0.2964 | 0.1125 | -0.03516 | 1.333 | 3.522 | 58 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.431 | 0.449 | 0.1358 | -0.04214 | 1.788 | 0.01165 | |

## ss_100C_1v60

CLK->Q at CLK slew 0.3 ns and load 0.015 pF; setup and hold at that clock and data slew (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | char. time (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfxtp_c2mos_1 | this code | 0.611 | 0.4853 | 0.225 | -0.02813 | 2.396 | 19.15 | 64 |
| hamsff__dfxtp_nand_1 | this code | 0.4052 | 0.4878 | 0.3937 | -0.1125 | 7.591 | 22.21 | 83 |
| hamsff__dfxtp_tg_1 | this code | 0.5225 | 0.4316 | 0.09844 | 0.09844 | 2.387 | 7.582 | 40 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.5421 | 0.4417 | 0.225 | -0.07031 | 1.288 | 1.795 | 32 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.8571 | 0.762 | 0.3023 | -0.08875 | 1.657 | 14.65 | |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.549 | 0.5217 | 0.225 | -0.07031 | 1.288 | 1.871 | 50 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.8714 | 0.9484 | 0.3108 | -0.09147 | 1.693 | 18.85 | |

## tt_025C_0v50

CLK->Q at CLK slew 800 ns and load 0.015 pF; setup and hold at that clock and data slew (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | char. time (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfxtp_c2mos_1 | this code | 971.9 | 840.3 | 410.2 | 58.59 | 1.943 | 0.01313 | 45 |
| hamsff__dfxtp_nand_1 | this code | 748.3 | 940.6 | 410.2 | -293 | 6.399 | 0.02776 | 64 |
| hamsff__dfxtp_tg_1 | this code | 877.9 | 788.4 | 234.4 | 585.9 | 1.937 | 0.01439 | 37 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 5217 | 2988 | 1641 | -117.2 | 0.8871 | 0.0001695 | 26 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 5213 | 3158 | 1816 | -117.2 | 0.8871 | 0.0001744 | 43 |

## ss_025C_0v50

CLK->Q at CLK slew 2400 ns and load 0.015 pF; setup and hold at that clock and data slew (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | char. time (s) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfxtp_c2mos_1 | this code | 3375 | 2888 | 1230 | 703.1 | 1.87 | 0.001945 | 46 |
| hamsff__dfxtp_nand_1 | this code | 2539 | 3775 | 1230 | -878.9 | 6.231 | 0.00399 | 63 |
| hamsff__dfxtp_tg_1 | this code | 2897 | 2680 | 703.1 | 2285 | 1.86 | 0.002017 | 36 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 3.981e+04 | 1.927e+04 | 2.285e+04 | -1406 | 0.8777 | 9.752e-05 | 26 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 4.121e+04 | 2.921e+04 | 2.338e+04 | -1934 | 0.8777 | 9.355e-05 | 40 |

## Time

Characterisation: 943 s of ngspice sessions over 20 cell/corner runs (mean 47 s each,
measured on the machine that wrote this report, with other jobs sharing it); `make liberty-build` runs CHAR_JOBS=2 at a time.
The kit cells are characterised by `make liberty` only, not by `make test`.

