# Liberty characterisation

Written by `make liberty` (char/report.tcl) from the results of `char/char.tcl`; the Liberty files are
`lib/hamsff__<corner>.lib`, one per corner of `hamsff::liberty_corners` in `tech/hamsff_tech.tcl`.
CPU times are not written here (they change every run): `build/char/cpu.txt` after a build.

## Method

- Netlists: each cell's Magic-extracted R+C netlist (`build/cells/<cell>/<cell>_rc.spice`).  Beside them, the kit's
  `sky130_fd_sc_hd__dfxtp_1` and `__dfrtp_1` from the kit's own Liberty where the kit ships the corner (interpolated here).
- Index per corner (`char/index.tcl`, kit cells at that corner): slews from kit clkbuf_16 driving one inv_1 to kit inv_1
  driving 16 inv_1, loads from one to 64 kit inv_1 inputs, 7 points each, geometric.
  max_transition and max_capacitance are the last index points.
- One ngspice session per cell and corner in pipe mode, models loaded once; one copy of the cell per transient,
  its sources' PWL points and load set with `alter`; Tcl reads the waveforms back and measures them (several copies in one
  transient cost more than as many transients: 7 copies 12x one, 49 copies 400x).  Options `method=gear reltol=1e-4 abstol=1e-15
  vntol=1e-7 gmin=1e-15 trtol=1 klu gminsteps=0`, and `chgtol=1e-16` below 1 V (the default charge tolerance is larger than a
  fF node's charge there); maximum time step 1.0 x the delay a transient measures.
- Tables: 7x7 CLK->Q, RESET_B->Q, SET_B->Q (both edges: SET_B falling, and SET_B rising while RESET_B is low) delay,
  transition and internal energy; 1-D internal energy of CLK, D, SET_B, RESET_B over their slew; leakage per state.
- Constraints, 3x3 over related-pin slew x constrained-pin slew (slew index points 0, 3, 6): setup and
  hold of D, recovery and removal of SET_B/RESET_B, non_seq_setup/hold between SET_B and RESET_B; min_pulse_width of CLK
  (high, low) and of SET_B/RESET_B (low) over their slew.  Criterion: **10 % push-out** of the
  CLK->Q (or SET_B->Q) delay at the middle load, measured against a reference run of the same stimulus with the constrained
  pin far from the edge, and Q at the model's value; removal and non_seq_setup: Q within 10 % of VDD of its level.
  Each search is bracketed to 2.0 % of the cell's CLK->Q at the row's related-pin slew (bisection in a window
  predicted from the table points done before it, interpolation in 1/(delay - reference) near the end); the passing end is written.
  The same cell and corner at half the time step gives the same constraints within that resolution (`tests/check_char_step.tcl`).
- Internal power (pJ): VPWR energy of the event less the leakage current of the window's quiet end; for the CLK->Q arc also less
  C_load*VDD^2 on a rising Q and less the CLK pin's own rise energy (counted on the CLK pin).
- Leakage: each state held 4000 x the largest CLK->Q delay; the supply current of its last fifth, which must
  agree with the fifth before within 2 % (the earlier characteriser averaged 2-3 ns after each switch at 1.8 V, before
  the nand cells' internal nodes had settled: dfxtp_nand_1 14.3 nW there).
- RESET_B->Q is measured on Q's first crossing after RESET_B falls, with CLK quiet, so a later glitch cannot become the table value.
- Numbers are printed with 4 significant digits.

## Corners and indices

| corner | models, temp, VDD | slews (ns) | loads (pF) | measured on kit cells |
|---|---|---|---|---|
| tt_025C_1v80 | tt, 25 C, 1.80 V | 0.0153, 0.0262, 0.0449, 0.0767, 0.131, 0.224, 0.384 | 0.00199, 0.00398, 0.00796, 0.0159, 0.0318, 0.0637, 0.127 | inv_1_input_pF 0.00199; clkbuf_16_fo1_rise_ns 0.0153; clkbuf_16_fo1_fall_ns 0.0155; inv_1_fo16_rise_ns 0.384; inv_1_fo16_fall_ns 0.166 |
| ss_100C_1v60 | ss, 100 C, 1.60 V | 0.0227, 0.0382, 0.0642, 0.108, 0.181, 0.305, 0.513 | 0.00193, 0.00386, 0.00771, 0.0154, 0.0308, 0.0617, 0.123 | inv_1_input_pF 0.00193; clkbuf_16_fo1_rise_ns 0.0237; clkbuf_16_fo1_fall_ns 0.0227; inv_1_fo16_rise_ns 0.513; inv_1_fo16_fall_ns 0.247 |
| ff_n40C_1v95 | ff, -40 C, 1.95 V | 0.0122, 0.0213, 0.0373, 0.0653, 0.114, 0.2, 0.35 | 0.00204, 0.00408, 0.00815, 0.0163, 0.0326, 0.0652, 0.13 | inv_1_input_pF 0.00204; clkbuf_16_fo1_rise_ns 0.0122; clkbuf_16_fo1_fall_ns 0.0134; inv_1_fo16_rise_ns 0.35; inv_1_fo16_fall_ns 0.123 |
| tt_025C_0v60 | tt, 25 C, 0.60 V | 24.2, 44.4, 81.2, 149, 272, 497, 910 | 0.0014, 0.00279, 0.00559, 0.0112, 0.0224, 0.0447, 0.0894 | inv_1_input_pF 0.0014; clkbuf_16_fo1_rise_ns 24.2; clkbuf_16_fo1_fall_ns 48.9; inv_1_fo16_rise_ns 910; inv_1_fo16_fall_ns 84.8 |
| ss_025C_0v60 | ss, 25 C, 0.60 V | 126, 224, 400, 713, 1.27e+03, 2.27e+03, 4.04e+03 | 0.00136, 0.00273, 0.00546, 0.0109, 0.0218, 0.0437, 0.0873 | inv_1_input_pF 0.00136; clkbuf_16_fo1_rise_ns 126; clkbuf_16_fo1_fall_ns 209; inv_1_fo16_rise_ns 4.04e+03; inv_1_fo16_fall_ns 276 |
| ff_025C_0v60 | ff, 25 C, 0.60 V | 6.27, 11.3, 20.3, 36.5, 65.6, 118, 212 | 0.00145, 0.0029, 0.0058, 0.0116, 0.0232, 0.0464, 0.0928 | inv_1_input_pF 0.00145; clkbuf_16_fo1_rise_ns 6.27; clkbuf_16_fo1_fall_ns 12.8; inv_1_fo16_rise_ns 212; inv_1_fo16_fall_ns 33.2 |
| tt_025C_0v50 | tt, 25 C, 0.50 V | 213, 376, 665, 1.18e+03, 2.08e+03, 3.67e+03, 6.49e+03 | 0.00136, 0.00272, 0.00544, 0.0109, 0.0217, 0.0435, 0.087 | inv_1_input_pF 0.00136; clkbuf_16_fo1_rise_ns 213; clkbuf_16_fo1_fall_ns 374; inv_1_fo16_rise_ns 6.49e+03; inv_1_fo16_fall_ns 762 |
| ss_025C_0v50 | ss, 25 C, 0.50 V | 1.66e+03, 2.81e+03, 4.78e+03, 8.12e+03, 1.38e+04, 2.34e+04, 3.98e+04 | 0.00134, 0.00268, 0.00535, 0.0107, 0.0214, 0.0428, 0.0857 | inv_1_input_pF 0.00134; clkbuf_16_fo1_rise_ns 1.66e+03; clkbuf_16_fo1_fall_ns 2.23e+03; inv_1_fo16_rise_ns 3.98e+04; inv_1_fo16_fall_ns 2.99e+03 |
| ff_025C_0v50 | ff, 25 C, 0.50 V | 46, 78.6, 134, 230, 392, 670, 1.15e+03 | 0.00139, 0.00278, 0.00556, 0.0111, 0.0222, 0.0445, 0.0889 | inv_1_input_pF 0.00139; clkbuf_16_fo1_rise_ns 46; clkbuf_16_fo1_fall_ns 75.3; inv_1_fo16_rise_ns 1.15e+03; inv_1_fo16_fall_ns 275 |
| ss_n40C_0v50 | ss, -40 C, 0.50 V | 5.02e+05, 9.22e+05, 1.69e+06, 3.11e+06, 5.71e+06, 1.05e+07, 1.92e+07 | 0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0429, 0.0858 | inv_1_input_pF 0.00134; clkbuf_16_fo1_rise_ns 5.02e+05; clkbuf_16_fo1_fall_ns 1.03e+06; inv_1_fo16_rise_ns 1.92e+07; inv_1_fo16_fall_ns 9.74e+05 |
| ff_125C_0v50 | ff, 125 C, 0.50 V | 2.2, 3.73, 6.31, 10.7, 18.1, 30.7, 52 | 0.00157, 0.00314, 0.00627, 0.0125, 0.0251, 0.0502, 0.1 | inv_1_input_pF 0.00157; clkbuf_16_fo1_rise_ns 3; clkbuf_16_fo1_fall_ns 2.2; inv_1_fo16_rise_ns 22.2; inv_1_fo16_fall_ns 52 |
| tt_025C_0v40 | tt, 25 C, 0.40 V | 2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04 | 0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857 | inv_1_input_pF 0.00134; clkbuf_16_fo1_rise_ns 2.73e+03; clkbuf_16_fo1_fall_ns 4.53e+03; inv_1_fo16_rise_ns 7.32e+04; inv_1_fo16_fall_ns 9.54e+03 |
| ss_025C_0v40 | ss, 25 C, 0.40 V | 2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05 | 0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846 | inv_1_input_pF 0.00132; clkbuf_16_fo1_rise_ns 2.98e+04; clkbuf_16_fo1_fall_ns 3.44e+04; inv_1_fo16_rise_ns 5.54e+05; inv_1_fo16_fall_ns 5.04e+04 |
| ff_025C_0v40 | ff, 25 C, 0.40 V | 473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03 | 0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871 | inv_1_input_pF 0.00136; clkbuf_16_fo1_rise_ns 473; clkbuf_16_fo1_fall_ns 665; inv_1_fo16_rise_ns 9.33e+03; inv_1_fo16_fall_ns 3.04e+03 |

time_unit is 1ns at every corner; at 0.5 V values run to 10^4 ns.

## tt_025C_1v80

CLK->Q at CLK slew 0.0767 ns and load 0.0159 pF; setup and hold at CLK slew 0.0153 ns and D slew 0.0767 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.6146 | 0.508 | 0.2957 | -0.03965 | 2.271 | 0.03015 | 0.9858 of 0.009712/0.01016/0.0121 |
| hamsff__dfbbp_nand_1 | this code | 0.7316 | 0.8326 | 0.6219 | -0.3146 | 10.05 | 0.0516 | 0.9889 of 0.01427/0.01463/0.01605 |
| hamsff__dfbbp_tg_1 | this code | 0.513 | 0.4168 | 0.1327 | 0.04305 | 2.298 | 0.02498 | 0.9923 of 0.007905/0.008335/0.009998 |
| hamsff__dfxtp_c2mos_1 | this code | 0.5283 | 0.3611 | 0.2454 | -0.07718 | 2.464 | 0.01915 | 0.966 of 0.006781/0.007221/0.008926 |
| hamsff__dfxtp_nand_1 | this code | 0.5956 | 0.7192 | 0.6976 | -0.211 | 8.5 | 0.04206 | 0.9451 of 0.01152/0.01191/0.01382 |
| hamsff__dfxtp_tg_1 | this code | 0.4562 | 0.3175 | 0.09071 | 0.04627 | 2.457 | 0.01368 | 0.9287 of 0.005916/0.00635/0.007987 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.3969 | 0.3526 | 0.1314 | -0.04185 | 1.794 | 0.008439 | |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.4109 | 0.4274 | 0.1349 | -0.04549 | 1.788 | 0.01165 | |

## ss_100C_1v60

CLK->Q at CLK slew 0.108 ns and load 0.0154 pF; setup and hold at CLK slew 0.0227 ns and D slew 0.108 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.9277 | 0.8064 | 0.4637 | -0.05955 | 2.232 | 0.05332 | 0.9665 of 0.01542/0.01613/0.0193 |
| hamsff__dfbbp_nand_1 | this code | 1.075 | 1.364 | 0.9125 | -0.5322 | 9.836 | 0.7119 | 1 of 0.02094/0.02149/0.02366 |
| hamsff__dfbbp_tg_1 | this code | 0.7665 | 0.6565 | 0.1923 | 0.07093 | 2.236 | 0.05144 | 0.9747 of 0.01245/0.01313/0.01607 |
| hamsff__dfxtp_c2mos_1 | this code | 0.7944 | 0.5695 | 0.3757 | -0.1125 | 2.417 | 0.03877 | 0.9224 of 0.0107/0.01139/0.01436 |
| hamsff__dfxtp_nand_1 | this code | 0.8382 | 1.145 | 1.018 | -0.3573 | 8.342 | 0.6226 | 0.9 of 0.01622/0.01676/0.01961 |
| hamsff__dfxtp_tg_1 | this code | 0.6706 | 0.491 | 0.1279 | 0.07527 | 2.396 | 0.03743 | 0.9806 of 0.009134/0.009819/0.01269 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.7752 | 0.68 | 0.2975 | -0.08839 | 1.657 | 14.65 | |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.7893 | 0.8669 | 0.305 | -0.09338 | 1.693 | 18.85 | |

## ff_n40C_1v95

CLK->Q at CLK slew 0.0653 ns and load 0.0163 pF; setup and hold at CLK slew 0.0122 ns and D slew 0.0653 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.4679 | 0.3569 | 0.2142 | -0.03429 | 2.334 | 0.04951 | 0.9988 of 0.006806/0.007138/0.008378 |
| hamsff__dfbbp_nand_1 | this code | 0.5438 | 0.5546 | 0.4575 | -0.2058 | 10.16 | 0.04916 | 0.982 of 0.0106/0.01088/0.012 |
| hamsff__dfbbp_tg_1 | this code | 0.3945 | 0.2949 | 0.1117 | 0.0281 | 2.327 | 0.05676 | 0.9672 of 0.005578/0.005899/0.006869 |
| hamsff__dfxtp_c2mos_1 | this code | 0.4051 | 0.2541 | 0.1814 | -0.05255 | 2.492 | 0.03509 | 0.9843 of 0.004753/0.005082/0.006077 |
| hamsff__dfxtp_nand_1 | this code | 0.461 | 0.4926 | 0.5078 | -0.1383 | 8.511 | 0.03966 | 0.9826 of 0.008896/0.009219/0.01065 |
| hamsff__dfxtp_tg_1 | this code | 0.3568 | 0.2268 | 0.08018 | 0.03059 | 2.498 | 0.04384 | 0.9898 of 0.004215/0.004535/0.00548 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.2592 | 0.23 | 0.08381 | -0.02018 | 1.858 | 0.01452 | |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.2709 | 0.2755 | 0.08625 | -0.02289 | 1.878 | 0.01398 | |

## tt_025C_0v60

CLK->Q at CLK slew 149 ns and load 0.0112 pF; setup and hold at CLK slew 24.2 ns and D slew 149 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 1164 | 963.5 | 880.1 | -215.3 | 1.782 | 4.405e-05 | 0.9696 of 17.52/19.27/29.86 |
| hamsff__dfbbp_nand_1 | this code | 390.5 | 362.8 | 416.5 | -141.7 | 7.611 | 0.00158 | 0.9678 of 5.667/7.256/15.56 |
| hamsff__dfbbp_tg_1 | this code | 912.7 | 656.7 | 385.7 | 132.2 | 1.793 | 4.632e-05 | 0.9856 of 11.24/13.13/23.72 |
| hamsff__dfxtp_c2mos_1 | this code | 986.1 | 746.1 | 748.1 | -153.7 | 1.956 | 4.363e-05 | 1 of 13.21/14.92/25.26 |
| hamsff__dfxtp_nand_1 | this code | 365.3 | 347.9 | 395.2 | -126.6 | 6.701 | 0.001398 | 0.9955 of 5.392/6.957/15.18 |
| hamsff__dfxtp_tg_1 | this code | 843.1 | 508.4 | 279.1 | 136.1 | 1.956 | 4.516e-05 | 0.9311 of 8.293/10.17/20.71 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at tt_025C_0v60 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at tt_025C_0v60 | | | | | | | |

## ss_025C_0v60

CLK->Q at CLK slew 713 ns and load 0.0109 pF; setup and hold at CLK slew 126 ns and D slew 713 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 5460 | 4394 | 4278 | -795.7 | 1.749 | 1.548e-05 | 0.9677 of 79.59/87.87/133.7 |
| hamsff__dfbbp_nand_1 | this code | 1043 | 995.7 | 1170 | -503.4 | 7.471 | 0.0005263 | 1 of 12.6/19.91/51.93 |
| hamsff__dfbbp_tg_1 | this code | 4276 | 2903 | 1918 | 646 | 1.761 | 1.669e-05 | 1 of 48.92/58.06/103.5 |
| hamsff__dfxtp_c2mos_1 | this code | 4639 | 3501 | 3637 | -611.6 | 1.923 | 1.366e-05 | 0.9915 of 61.92/70.01/114.4 |
| hamsff__dfxtp_nand_1 | this code | 993.1 | 961 | 1156 | -482.8 | 6.593 | 0.0003915 | 0.9416 of 11.98/19.22/50.81 |
| hamsff__dfxtp_tg_1 | this code | 4019 | 2319 | 1400 | 674.2 | 1.924 | 1.432e-05 | 0.9348 of 37.33/46.38/91.61 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ss_025C_0v60 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ss_025C_0v60 | | | | | | | |

## ff_025C_0v60

CLK->Q at CLK slew 36.5 ns and load 0.0116 pF; setup and hold at CLK slew 6.27 ns and D slew 36.5 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 297.7 | 274.3 | 213.8 | -61.24 | 1.824 | 0.0001646 | 0.9949 of 5.059/5.486/7.957 |
| hamsff__dfbbp_nand_1 | this code | 168.2 | 154.7 | 166.4 | -49.9 | 7.776 | 0.006351 | 0.9913 of 2.692/3.093/5.149 |
| hamsff__dfbbp_tg_1 | this code | 236.5 | 193.7 | 111.1 | 31.75 | 1.837 | 0.0001788 | 0.9899 of 3.421/3.873/6.393 |
| hamsff__dfxtp_c2mos_1 | this code | 250.9 | 195.1 | 176.8 | -50.54 | 1.999 | 0.0001553 | 1 of 3.483/3.902/6.349 |
| hamsff__dfxtp_nand_1 | this code | 154.6 | 147.1 | 161 | -40.68 | 6.829 | 0.005484 | 0.9906 of 2.541/2.942/4.981 |
| hamsff__dfxtp_tg_1 | this code | 206.1 | 136.1 | 59.94 | 33.43 | 1.998 | 0.0001653 | 0.9376 of 2.273/2.722/5.235 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ff_025C_0v60 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ff_025C_0v60 | | | | | | | |

## tt_025C_0v50

CLK->Q at CLK slew 1.18e+03 ns and load 0.0109 pF; setup and hold at CLK slew 213 ns and D slew 1.18e+03 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 8721 | 7601 | 6241 | -1888 | 1.755 | 3.149e-05 | 0.976 of 138.6/152/225.8 |
| hamsff__dfbbp_nand_1 | this code | 1963 | 2077 | 2149 | -1039 | 7.362 | 0.001247 | 1 of 27.47/39.26/95.02 |
| hamsff__dfbbp_tg_1 | this code | 6901 | 5283 | 2811 | 1069 | 1.767 | 3.385e-05 | 0.9629 of 91.39/105.7/180.2 |
| hamsff__dfxtp_c2mos_1 | this code | 7347 | 5715 | 5229 | -1330 | 1.931 | 3.129e-05 | 0.9595 of 101.1/114.3/186.8 |
| hamsff__dfxtp_nand_1 | this code | 1813 | 1922 | 2076 | -917.4 | 6.525 | 0.001048 | 0.9683 of 24.11/36.25/89.95 |
| hamsff__dfxtp_tg_1 | this code | 6182 | 3989 | 1858 | 1120 | 1.93 | 3.243e-05 | 0.9379 of 65.59/79.78/154 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at tt_025C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at tt_025C_0v50 | | | | | | | |

## ss_025C_0v50

CLK->Q at CLK slew 8.12e+03 ns and load 0.0107 pF; setup and hold at CLK slew 1.66e+03 ns and D slew 8.12e+03 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 5.512e+04 | 4.615e+04 | 4.306e+04 | -9331 | 1.734 | 5.497e-05 | 0.9833 of 833.8/923.1/1353 |
| hamsff__dfbbp_nand_1 | this code | 7406 | 7691 | 7190 | -4893 | 7.251 | 0.0003963 | 0.9805 of 72.95/148.1/401.9 |
| hamsff__dfbbp_tg_1 | this code | 4.338e+04 | 3.085e+04 | 1.879e+04 | 7898 | 1.746 | 1.242e-05 | 0.9622 of 518.1/616.9/1045 |
| hamsff__dfxtp_c2mos_1 | this code | 4.675e+04 | 3.654e+04 | 3.656e+04 | -6692 | 1.909 | 9.965e-06 | 0.9442 of 643.2/730.8/1147 |
| hamsff__dfxtp_nand_1 | this code | 6995 | 7291 | 7094 | -4661 | 6.441 | 0.0003 | 0.9499 of 65.53/139.9/383.5 |
| hamsff__dfxtp_tg_1 | this code | 4.037e+04 | 2.459e+04 | 1.346e+04 | 7698 | 1.909 | 1.081e-05 | 1 of 393.7/491.8/916.8 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ss_025C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ss_025C_0v50 | | | | | | | |

## ff_025C_0v50

CLK->Q at CLK slew 230 ns and load 0.0111 pF; setup and hold at CLK slew 46 ns and D slew 230 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 2020 | 1934 | 1211 | -148.2 | 1.788 | 0.0001118 | 0.9744 of 36.09/38.67/51.53 |
| hamsff__dfbbp_nand_1 | this code | 725.9 | 762.2 | 816.9 | -309.1 | 7.501 | 0.004652 | 0.9748 of 12.23/14.52/25.36 |
| hamsff__dfbbp_tg_1 | this code | 1642 | 1426 | 843.6 | 201.1 | 1.799 | 0.0001225 | 0.9946 of 25.87/28.51/41.69 |
| hamsff__dfxtp_c2mos_1 | this code | 1688 | 1254 | 921.4 | -288.4 | 1.963 | 0.0001048 | 0.9538 of 22.54/25.08/37.91 |
| hamsff__dfxtp_nand_1 | this code | 651 | 695.3 | 790.6 | -249.2 | 6.628 | 0.004023 | 0.9774 of 10.76/13.02/23.93 |
| hamsff__dfxtp_tg_1 | this code | 1326 | 924.6 | 326.6 | 214.4 | 1.962 | 0.0001134 | 0.9621 of 15.84/18.49/31.65 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ff_025C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ff_025C_0v50 | | | | | | | |

## ss_n40C_0v50

CLK->Q at CLK slew 3.11e+06 ns and load 0.0107 pF; setup and hold at CLK slew 5.02e+05 ns and D slew 3.11e+06 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 1.933e+07 | 1.635e+07 | 1.665e+07 | -1.603e+06 | 1.671 | 3.307e-06 | 0.9837 of 2.961e+05/3.27e+05/4.732e+05 |
| hamsff__dfbbp_nand_1 | does not work at this corner: mpwa_s_6: no pass/fail bracket found (window 33600000.0 33839779.1934414) | | | | | | | |
| hamsff__dfbbp_tg_1 | this code | 1.545e+07 | 9.562e+06 | 7.059e+06 | 2.795e+06 | 1.695 | 4.067e-05 | 0.9981 of 1.57e+05/1.912e+05/3.385e+05 |
| hamsff__dfxtp_c2mos_1 | this code | 1.681e+07 | 1.328e+07 | 1.408e+07 | -1.472e+06 | 1.866 | 2.996e-06 | 0.9925 of 2.371e+05/2.656e+05/4.044e+05 |
| hamsff__dfxtp_nand_1 | does not work at this corner: mpwh_f_6: no pass/fail bracket found (window 1145066354.3128762 2292152206.812593) | | | | | | | |
| hamsff__dfxtp_tg_1 | this code | 1.473e+07 | 7.978e+06 | 5.402e+06 | 2.823e+06 | 1.877 | 3.402e-06 | 0.9908 of 1.237e+05/1.596e+05/3.093e+05 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ss_n40C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ss_n40C_0v50 | | | | | | | |

## ff_125C_0v50

CLK->Q at CLK slew 10.7 ns and load 0.0125 pF; setup and hold at CLK slew 2.2 ns and D slew 10.7 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 127.8 | 136.6 | 90.18 | 18.35 | 1.938 | 0.3215 | 0.9867 of 2.448/2.556/3.088 |
| hamsff__dfbbp_nand_1 | this code | 61.7 | 99.59 | 57.05 | -34.08 | 8.208 | 2.714 | 0.9895 of 1.144/1.234/1.675 |
| hamsff__dfbbp_tg_1 | this code | 106.1 | 114.8 | 53.66 | 15.1 | 1.948 | 0.3433 | 1 of 2.015/2.121/2.655 |
| hamsff__dfxtp_c2mos_1 | this code | 107 | 73.86 | 46.48 | 7.722 | 2.113 | 0.2543 | 0.9654 of 1.373/1.477/2.01 |
| hamsff__dfxtp_nand_1 | this code | 44.73 | 79.34 | 54.63 | -27.96 | 7.156 | 2.366 | 0.9771 of 0.8125/0.8947/1.363 |
| hamsff__dfxtp_tg_1 | this code | 75.05 | 63.34 | 12.35 | 18.24 | 2.114 | 0.2639 | 0.9723 of 1.16/1.267/1.804 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ff_125C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ff_125C_0v50 | | | | | | | |

## tt_025C_0v40

CLK->Q at CLK slew 1.41e+04 ns and load 0.0107 pF; setup and hold at CLK slew 2.73e+03 ns and D slew 1.41e+04 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | not characterised | | | | | | | |
| hamsff__dfbbp_nand_1 | not characterised | | | | | | | |
| hamsff__dfbbp_tg_1 | not characterised | | | | | | | |
| hamsff__dfxtp_c2mos_1 | not characterised | | | | | | | |
| hamsff__dfxtp_nand_1 | not characterised | | | | | | | |
| hamsff__dfxtp_tg_1 | this code | 6.878e+04 | 4.613e+04 | 1.986e+04 | 1.345e+04 | 1.919 | 2.233e-05 | 0.9 of 762.1/922.5/1703 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at tt_025C_0v40 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at tt_025C_0v40 | | | | | | | |

## ss_025C_0v40

CLK->Q at CLK slew 1.28e+05 ns and load 0.0106 pF; setup and hold at CLK slew 2.98e+04 ns and D slew 1.28e+05 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | not characterised | | | | | | | |
| hamsff__dfbbp_nand_1 | not characterised | | | | | | | |
| hamsff__dfbbp_tg_1 | not characterised | | | | | | | |
| hamsff__dfxtp_c2mos_1 | not characterised | | | | | | | |
| hamsff__dfxtp_nand_1 | not characterised | | | | | | | |
| hamsff__dfxtp_tg_1 | this code | 5.624e+05 | 3.553e+05 | 1.921e+05 | 1.219e+05 | 1.905 | 7.704e-06 | 0.9051 of 5677/7106/1.223e+04 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ss_025C_0v40 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ss_025C_0v40 | | | | | | | |

## ff_025C_0v40

CLK->Q at CLK slew 2.1e+03 ns and load 0.0109 pF; setup and hold at CLK slew 473 ns and D slew 2.1e+03 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | not characterised | | | | | | | |
| hamsff__dfbbp_nand_1 | not characterised | | | | | | | |
| hamsff__dfbbp_tg_1 | not characterised | | | | | | | |
| hamsff__dfxtp_c2mos_1 | not characterised | | | | | | | |
| hamsff__dfxtp_nand_1 | not characterised | | | | | | | |
| hamsff__dfxtp_tg_1 | this code | 1.272e+04 | 9258 | 2635 | 2111 | 1.941 | 7.314e-05 | 0.9482 of 162.9/185.2/284.8 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ff_025C_0v40 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ff_025C_0v40 | | | | | | | |

## Accuracy

`make test` checks every committed file with an independent bench (`tests/liberty_bench.tcl`: its own deck and
measurement, OpenSTA's `report_dcalc` for the file): CLK->Q between index points within 3 % at tt_025C_1v80, tt_025C_0v50
and ss_n40C_0v50, and setup and hold of D at one point per cell and corner within the stated resolution (checks
`liberty_acc_*` of `tests/check_liberty.tcl`; their per-corner CPU time in `build/logs/liberty_acc_times.txt`).

