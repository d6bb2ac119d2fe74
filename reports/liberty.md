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
| tt_025C_0v50 | tt, 25 C, 0.50 V | 100000 | 50, 800, 5000 | 0.002, 0.015, 0.06 | 15000 |
| ss_025C_0v50 | ss, 25 C, 0.50 V | 300000 | 150, 2400, 15000 | 0.002, 0.015, 0.06 | 45000 |

time_unit is 1ns at every corner (the largest unit Liberty defines); at 0.5 V values run to 10^4 ns.

## tt_025C_1v80

CLK->Q at CLK slew 0.15 ns and load 0.015 pF; setup and hold at CLK slew 0.02 ns and D slew 0.15 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) |
|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.5871 | 0.5006 | 0.3333 | -0.08968 | 2.225 | 37.59 |
| hamsff__dfbbp_nand_1 | this code | 0.7224 | 0.8132 | 0.629 | -0.3145 | 11.32 | 73.31 |
| hamsff__dfbbp_tg_1 | this code | 0.515 | 0.4362 | 0.1472 | 0.05257 | 2.217 | 17.32 |
| hamsff__dfxtp_c2mos_1 | this code | 0.5217 | 0.3839 | 0.2812 | -0.08277 | 2.44 | 18 |
| hamsff__dfxtp_nand_1 | this code | 0.5911 | 0.6997 | 0.6956 | -0.2368 | 9.374 | 15.04 |
| hamsff__dfxtp_tg_1 | this code | 0.4547 | 0.3362 | 0.1254 | 0.04479 | 2.43 | 0.01368 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.3229 | 0.251 | 0.1552 | -0.05433 | 1.333 | 3.742 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.4165 | 0.3745 | 0.1625 | -0.05664 | 1.794 | 0.008439 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.3235 | 0.2964 | 0.144 | -0.03387 | 1.333 | 3.295 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.431 | 0.449 | 0.1659 | -0.06026 | 1.788 | 0.01165 |

## ss_100C_1v60

CLK->Q at CLK slew 0.3 ns and load 0.015 pF; setup and hold at CLK slew 0.04 ns and D slew 0.3 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) |
|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.9307 | 0.835 | 0.5245 | -0.1513 | 2.177 | 19.88 |
| hamsff__dfbbp_nand_1 | this code | 1.097 | 1.374 | 0.9302 | -0.5523 | 11.19 | 36.45 |
| hamsff__dfbbp_tg_1 | this code | 0.8154 | 0.7294 | 0.2603 | 0.09297 | 2.171 | 9.576 |
| hamsff__dfxtp_c2mos_1 | this code | 0.8278 | 0.6433 | 0.4479 | -0.1405 | 2.393 | 9.214 |
| hamsff__dfxtp_nand_1 | this code | 0.875 | 1.149 | 1.049 | -0.4094 | 9.298 | 9.663 |
| hamsff__dfxtp_tg_1 | this code | 0.7144 | 0.561 | 0.2236 | 0.1278 | 2.387 | 0.03743 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 0.5421 | 0.4417 | 0.2859 | -0.1001 | 1.288 | 1.88 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.8571 | 0.762 | 0.3727 | -0.1303 | 1.657 | 14.65 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 0.549 | 0.5217 | 0.3115 | -0.109 | 1.289 | 1.969 |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.8714 | 0.9484 | 0.3805 | -0.1344 | 1.693 | 18.85 |

## tt_025C_0v50

CLK->Q at CLK slew 800 ns and load 0.015 pF; setup and hold at CLK slew 50 ns and D slew 800 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) |
|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 8145 | 7264 | 6007 | -1661 | 1.662 | 0.0002863 |
| hamsff__dfbbp_nand_1 | this code | 1903 | 1844 | 1799 | -833.9 | 8.518 | 0.001475 |
| hamsff__dfbbp_tg_1 | this code | 7006 | 5781 | 2484 | 848.1 | 1.645 | 0.0001704 |
| hamsff__dfxtp_c2mos_1 | this code | 7192 | 5567 | 4796 | -1020 | 1.873 | 0.0001445 |
| hamsff__dfxtp_nand_1 | this code | 1707 | 1648 | 1800 | -654.7 | 7.271 | 0.001113 |
| hamsff__dfxtp_tg_1 | this code | 6207 | 4157 | 1852 | 885.8 | 1.856 | 3.238e-05 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 5168 | 2993 | 1969 | -383.5 | 0.8744 | 0.0001151 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 5207 | 3186 | 2051 | -385.6 | 0.8744 | 0.0001135 |

## ss_025C_0v50

CLK->Q at CLK slew 2400 ns and load 0.015 pF; setup and hold at CLK slew 150 ns and D slew 2400 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states.

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) |
|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 4.997e+04 | 4.139e+04 | 3.867e+04 | -4833 | 1.642 | 0.000101 |
| hamsff__dfbbp_nand_1 | this code | 4403 | 4384 | 4002 | -2173 | 8.417 | 0.0004341 |
| hamsff__dfbbp_tg_1 | this code | 4.272e+04 | 3.134e+04 | 1.56e+04 | 2689 | 1.63 | 5.838e-05 |
| hamsff__dfxtp_c2mos_1 | this code | 4.448e+04 | 3.347e+04 | 3.176e+04 | -3971 | 1.855 | 4.763e-05 |
| hamsff__dfxtp_nand_1 | this code | 4075 | 3929 | 4075 | -1716 | 7.18 | 0.0003169 |
| hamsff__dfxtp_tg_1 | this code | 3.916e+04 | 2.37e+04 | 1.214e+04 | 3349 | 1.845 | 1.034e-05 |
| sky130_fd_sc_hd__dfxtp_1 | this code | 3.96e+04 | 1.923e+04 | 2.438e+04 | -2403 | 0.8622 | 8.119e-05 |
| sky130_fd_sc_hd__dfrtp_1 | this code | 4.093e+04 | 2.915e+04 | 2.493e+04 | -1995 | 0.8622 | 8.043e-05 |

## Time

Each cell/corner run's session wall and CPU time is in `build/logs/liberty_times.txt` (times change
from run to run, so they stay out of this report); `make liberty-build` runs CHAR_JOBS sessions at a time
(by default as many as the cores the run may use).  The kit cells are characterised by `make liberty` only, not by `make test`.

