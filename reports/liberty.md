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
| hamsff__dfbbp_c2mos_1 | this code | 0.5676 | 0.4814 | 0.2824 | -0.07899 | 2.217 | 0.02834 | 0.9958 of 0.009181/0.009628/0.01154 |
| hamsff__dfbbp_nand_1 | this code | 0.7215 | 0.8086 | 0.5746 | -0.3301 | 11.19 | 0.05284 | 0.9822 of 0.01406/0.01443/0.01591 |
| hamsff__dfbbp_tg_1 | this code | 0.4972 | 0.4181 | 0.1197 | 0.03837 | 2.204 | 0.02549 | 0.9847 of 0.007922/0.008361/0.009982 |
| hamsff__dfxtp_c2mos_1 | this code | 0.5037 | 0.363 | 0.2311 | -0.08029 | 2.424 | 0.0192 | 0.9 of 0.006815/0.007261/0.008904 |
| hamsff__dfxtp_nand_1 | this code | 0.5817 | 0.6973 | 0.6599 | -0.2177 | 9.242 | 0.04266 | 0.9811 of 0.01123/0.01163/0.01359 |
| hamsff__dfxtp_tg_1 | this code | 0.4365 | 0.3155 | 0.09081 | 0.04143 | 2.426 | 0.01368 | 0.9257 of 0.005871/0.006311/0.007898 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.3969 | 0.3526 | 0.1314 | -0.04185 | 1.794 | 0.008439 | |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.4109 | 0.4274 | 0.1349 | -0.04549 | 1.788 | 0.01165 | |

## ss_100C_1v60

CLK->Q at CLK slew 0.108 ns and load 0.0154 pF; setup and hold at CLK slew 0.0227 ns and D slew 0.108 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.8532 | 0.7618 | 0.4435 | -0.1175 | 2.141 | 0.0527 | 0.9958 of 0.01452/0.01524/0.01838 |
| hamsff__dfbbp_nand_1 | this code | 1.055 | 1.328 | 0.8394 | -0.5584 | 11.1 | 0.7122 | 1 of 0.02052/0.0211/0.02332 |
| hamsff__dfbbp_tg_1 | this code | 0.7408 | 0.6584 | 0.1767 | 0.06272 | 2.166 | 0.05188 | 0.9693 of 0.01246/0.01317/0.01605 |
| hamsff__dfxtp_c2mos_1 | this code | 0.7524 | 0.5693 | 0.3472 | -0.1164 | 2.392 | 0.03889 | 1 of 0.01069/0.01139/0.0143 |
| hamsff__dfxtp_nand_1 | this code | 0.814 | 1.11 | 0.9622 | -0.3569 | 9.281 | 0.6228 | 0.9 of 0.01571/0.01628/0.01919 |
| hamsff__dfxtp_tg_1 | this code | 0.6399 | 0.4878 | 0.1282 | 0.06696 | 2.371 | 0.03743 | 0.926 of 0.009064/0.009756/0.01258 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.7752 | 0.68 | 0.2975 | -0.08839 | 1.657 | 14.65 | |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.7893 | 0.8669 | 0.305 | -0.09338 | 1.693 | 18.85 | |

## ff_n40C_1v95

CLK->Q at CLK slew 0.0653 ns and load 0.0163 pF; setup and hold at CLK slew 0.0122 ns and D slew 0.0653 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 0.4338 | 0.3399 | 0.2062 | -0.06048 | 2.238 | 0.04756 | 0.9999 of 0.006465/0.006797/0.007988 |
| hamsff__dfbbp_nand_1 | this code | 0.5391 | 0.5377 | 0.424 | -0.2108 | 11.39 | 0.05046 | 0.9842 of 0.01044/0.01075/0.01177 |
| hamsff__dfbbp_tg_1 | this code | 0.3834 | 0.2957 | 0.09985 | 0.02516 | 2.237 | 0.05677 | 0.9746 of 0.00559/0.005913/0.006841 |
| hamsff__dfxtp_c2mos_1 | this code | 0.3883 | 0.2566 | 0.1722 | -0.05246 | 2.466 | 0.0384 | 0.9902 of 0.004803/0.005132/0.006066 |
| hamsff__dfxtp_nand_1 | this code | 0.4528 | 0.478 | 0.4825 | -0.1455 | 9.341 | 0.04027 | 0.9828 of 0.00872/0.009055/0.01051 |
| hamsff__dfxtp_tg_1 | this code | 0.3424 | 0.2253 | 0.07806 | 0.02779 | 2.464 | 0.04383 | 0.9101 of 0.004182/0.004506/0.005403 |
| sky130_fd_sc_hd__dfxtp_1 | kit's own Liberty (interpolated) | 0.2592 | 0.23 | 0.08381 | -0.02018 | 1.858 | 0.01452 | |
| sky130_fd_sc_hd__dfrtp_1 | kit's own Liberty (interpolated) | 0.2709 | 0.2755 | 0.08625 | -0.02289 | 1.878 | 0.01398 | |

## tt_025C_0v60

CLK->Q at CLK slew 149 ns and load 0.0112 pF; setup and hold at CLK slew 24.2 ns and D slew 149 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 1046 | 919.5 | 840.6 | -217.2 | 1.705 | 4.342e-05 | 0.9384 of 16.63/18.39/29 |
| hamsff__dfbbp_nand_1 | this code | 392.6 | 339.9 | 395.7 | -162.6 | 8.887 | 0.00158 | 0.9991 of 5.186/6.799/15.12 |
| hamsff__dfbbp_tg_1 | this code | 885 | 724.1 | 388.1 | 137.8 | 1.7 | 4.634e-05 | 0.9749 of 12.62/14.48/24.88 |
| hamsff__dfxtp_c2mos_1 | this code | 922.7 | 748.9 | 691.1 | -153.8 | 1.923 | 4.355e-05 | 0.9874 of 13.23/14.98/25.32 |
| hamsff__dfxtp_nand_1 | this code | 364.5 | 326.7 | 376 | -135.4 | 7.534 | 0.001398 | 0.9926 of 4.956/6.533/14.77 |
| hamsff__dfxtp_tg_1 | this code | 803 | 559.7 | 310.8 | 134.6 | 1.915 | 4.568e-05 | 0.9639 of 9.336/11.19/21.55 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at tt_025C_0v60 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at tt_025C_0v60 | | | | | | | |

## ss_025C_0v60

CLK->Q at CLK slew 713 ns and load 0.0109 pF; setup and hold at CLK slew 126 ns and D slew 713 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 4896 | 4218 | 4095 | -818.8 | 1.673 | 1.523e-05 | 0.992 of 76.03/84.35/130.2 |
| hamsff__dfbbp_nand_1 | this code | 1049 | 953.1 | 1077 | -553.2 | 8.745 | 0.0005263 | 1 of 11.61/19.06/50.78 |
| hamsff__dfbbp_tg_1 | this code | 4151 | 3255 | 1963 | 659.6 | 1.669 | 1.647e-05 | 1 of 56.2/65.11/109.7 |
| hamsff__dfxtp_c2mos_1 | this code | 4348 | 3531 | 3396 | -613.8 | 1.89 | 1.258e-05 | 0.9121 of 62.32/70.63/115 |
| hamsff__dfxtp_nand_1 | this code | 990.3 | 921.4 | 1086 | -494.5 | 7.426 | 0.0003889 | 0.9519 of 11.06/18.43/49.71 |
| hamsff__dfxtp_tg_1 | this code | 3830 | 2601 | 1569 | 664.2 | 1.88 | 1.383e-05 | 0.9938 of 43.11/52.01/96.37 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ss_025C_0v60 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ss_025C_0v60 | | | | | | | |

## ff_025C_0v60

CLK->Q at CLK slew 36.5 ns and load 0.0116 pF; setup and hold at CLK slew 6.27 ns and D slew 36.5 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 267.2 | 257.6 | 204.9 | -84.23 | 1.748 | 0.0001655 | 1 of 4.725/5.151/7.631 |
| hamsff__dfbbp_nand_1 | this code | 168.7 | 143.1 | 156.4 | -59.97 | 9.05 | 0.006351 | 0.9793 of 2.468/2.862/4.952 |
| hamsff__dfbbp_tg_1 | this code | 227.9 | 209.8 | 105.9 | 30.76 | 1.744 | 0.0001788 | 0.974 of 3.748/4.196/6.683 |
| hamsff__dfxtp_c2mos_1 | this code | 232.7 | 193.2 | 162.6 | -50.21 | 1.966 | 0.0001555 | 1 of 3.441/3.865/6.321 |
| hamsff__dfxtp_nand_1 | this code | 153.7 | 136.4 | 150.4 | -45.26 | 7.664 | 0.005485 | 0.986 of 2.342/2.728/4.797 |
| hamsff__dfxtp_tg_1 | this code | 195.5 | 147.2 | 67.95 | 32.67 | 1.956 | 0.000165 | 0.9799 of 2.498/2.944/5.425 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ff_025C_0v60 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ff_025C_0v60 | | | | | | | |

## tt_025C_0v50

CLK->Q at CLK slew 1.18e+03 ns and load 0.0109 pF; setup and hold at CLK slew 213 ns and D slew 1.18e+03 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 7802 | 7174 | 5992 | -2085 | 1.68 | 3.214e-05 | 0.9941 of 130/143.5/217.5 |
| hamsff__dfbbp_nand_1 | this code | 1961 | 1992 | 1942 | -1112 | 8.63 | 0.001248 | 1 of 27.32/39.23/93.85 |
| hamsff__dfbbp_tg_1 | this code | 6665 | 5758 | 2723 | 1050 | 1.675 | 3.379e-05 | 0.9995 of 101.1/115.2/188.3 |
| hamsff__dfxtp_c2mos_1 | this code | 6840 | 5686 | 4826 | -1323 | 1.896 | 3.067e-05 | 0.9216 of 100.4/113.7/186.4 |
| hamsff__dfxtp_nand_1 | this code | 1800 | 1838 | 1938 | -945.2 | 7.357 | 0.001049 | 0.9732 of 23.71/36/88.96 |
| hamsff__dfxtp_tg_1 | this code | 5871 | 4340 | 2115 | 1079 | 1.889 | 3.289e-05 | 0.9874 of 72.76/86.79/159.7 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at tt_025C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at tt_025C_0v50 | | | | | | | |

## ss_025C_0v50

CLK->Q at CLK slew 8.12e+03 ns and load 0.0107 pF; setup and hold at CLK slew 1.66e+03 ns and D slew 8.12e+03 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 4.936e+04 | 4.411e+04 | 4.14e+04 | -9403 | 1.658 | 5.438e-05 | 0.9869 of 792.3/882.2/1313 |
| hamsff__dfbbp_nand_1 | this code | 7393 | 7504 | 6780 | -4936 | 8.521 | 0.0003967 | 0.9713 of 72.63/147.9/392.3 |
| hamsff__dfbbp_tg_1 | this code | 4.208e+04 | 3.443e+04 | 1.924e+04 | 7628 | 1.654 | 4.9e-05 | 0.9765 of 593.1/688.5/1105 |
| hamsff__dfxtp_c2mos_1 | this code | 4.38e+04 | 3.677e+04 | 3.38e+04 | -6706 | 1.874 | 1.009e-05 | 0.9725 of 645.6/735.4/1151 |
| hamsff__dfxtp_nand_1 | this code | 6927 | 7104 | 6783 | -4645 | 7.271 | 0.0002985 | 0.9094 of 64.82/138.5/377.2 |
| hamsff__dfxtp_tg_1 | this code | 3.846e+04 | 2.747e+04 | 1.543e+04 | 7508 | 1.867 | 1.048e-05 | 0.9396 of 453.7/549.4/963.6 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ss_025C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ss_025C_0v50 | | | | | | | |

## ff_025C_0v50

CLK->Q at CLK slew 230 ns and load 0.0111 pF; setup and hold at CLK slew 46 ns and D slew 230 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 1802 | 1779 | 1171 | -295.7 | 1.712 | 0.000112 | 1 of 33/35.57/48.48 |
| hamsff__dfbbp_nand_1 | this code | 723.7 | 718 | 742.8 | -351.1 | 8.769 | 0.004652 | 1 of 11.94/14.36/25.33 |
| hamsff__dfbbp_tg_1 | this code | 1569 | 1500 | 785.1 | 188.3 | 1.706 | 0.0001213 | 0.9945 of 27.36/30.01/43.09 |
| hamsff__dfxtp_c2mos_1 | this code | 1547 | 1220 | 843.6 | -313.7 | 1.928 | 0.0001048 | 0.9 of 21.83/24.39/37.3 |
| hamsff__dfxtp_nand_1 | this code | 643.9 | 652.1 | 733.5 | -265.3 | 7.465 | 0.004022 | 1 of 10.57/12.88/23.76 |
| hamsff__dfxtp_tg_1 | this code | 1249 | 965.3 | 364.9 | 216.7 | 1.919 | 0.0001132 | 0.9843 of 16.67/19.31/32.38 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ff_025C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ff_025C_0v50 | | | | | | | |

## ss_n40C_0v50

CLK->Q at CLK slew 3.11e+06 ns and load 0.0107 pF; setup and hold at CLK slew 5.02e+05 ns and D slew 3.11e+06 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 1.759e+07 | 1.579e+07 | 1.668e+07 | -1.58e+06 | 1.6 | 4.574e-05 | 1 of 2.858e+05/3.159e+05/4.533e+05 |
| hamsff__dfbbp_nand_1 | does not work at this corner: mpwh_f_6: no pass/fail bracket found (window 33600000.0 33828752.10329887) | | | | | | | |
| hamsff__dfbbp_tg_1 | does not work at this corner: mpwl_f_6: no pass/fail bracket found (window 2118139802.0961103 4269147176.8899927) | | | | | | | |
| hamsff__dfxtp_c2mos_1 | this code | 1.584e+07 | 1.378e+07 | 1.461e+07 | -1.495e+06 | 2.729 | 3.347e-05 | 0.9939 of 2.475e+05/2.757e+05/4.338e+05 |
| hamsff__dfxtp_nand_1 | does not work at this corner: mpwh_f_6: no pass/fail bracket found (window 1142708977.8785834 2287364675.879593) | | | | | | | |
| hamsff__dfxtp_tg_1 | this code | 1.413e+07 | 9.561e+06 | 7.153e+06 | 2.777e+06 | 1.826 | 3.416e-06 | 0.9978 of 1.584e+05/1.912e+05/3.357e+05 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ss_n40C_0v50 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ss_n40C_0v50 | | | | | | | |

## ff_125C_0v50

CLK->Q at CLK slew 10.7 ns and load 0.0125 pF; setup and hold at CLK slew 2.2 ns and D slew 10.7 ns (larger of D rising/falling);
CLK capacitance is the mean of rise and fall; leakage is the mean over states; bracket: the widest final search bracket as a fraction of its
resolution (2 % of the CLK->Q at the related-pin slew of each constraint row, ns).

| cell | source | CLK->Q rise (ns) | CLK->Q fall (ns) | setup (ns) | hold (ns) | CLK cap (fF) | leakage (nW) | bracket / resolution (ns) |
|---|---|---|---|---|---|---|---|---|
| hamsff__dfbbp_c2mos_1 | this code | 115.5 | 126 | 90.66 | 10.79 | 1.865 | 0.3215 | 0.9907 of 2.201/2.31/2.846 |
| hamsff__dfbbp_nand_1 | this code | 59.77 | 97.21 | 50.06 | -30.58 | 9.468 | 2.714 | 0.9841 of 1.099/1.195/1.641 |
| hamsff__dfbbp_tg_1 | this code | 99.14 | 114.4 | 48.77 | 13.14 | 1.858 | 0.3433 | 0.9419 of 1.875/1.983/2.519 |
| hamsff__dfxtp_c2mos_1 | this code | 97.98 | 70.17 | 46.86 | 5.411 | 2.082 | 0.2543 | 1 of 1.297/1.403/1.94 |
| hamsff__dfxtp_nand_1 | this code | 42.76 | 76.33 | 50.7 | -27.59 | 7.995 | 2.366 | 0.9349 of 0.7663/0.8551/1.33 |
| hamsff__dfxtp_tg_1 | this code | 69.92 | 61.11 | 13.61 | 15.59 | 2.069 | 0.2639 | 0.9321 of 1.114/1.222/1.76 |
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
| hamsff__dfxtp_tg_1 | this code | 6.523e+04 | 4.952e+04 | 2.29e+04 | 1.314e+04 | 1.877 | 2.207e-05 | 0.9 of 832.6/990.5/1750 |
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
| hamsff__dfxtp_tg_1 | this code | 5.365e+05 | 3.878e+05 | 2.163e+05 | 1.184e+05 | 1.862 | 7.628e-06 | 0.997 of 6374/7756/1.27e+04 |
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
| hamsff__dfxtp_tg_1 | this code | 1.189e+04 | 9388 | 3014 | 1891 | 1.899 | 7.298e-05 | 0.9279 of 165.4/187.8/286.8 |
| sky130_fd_sc_hd__dfxtp_1 | the kit ships no Liberty at ff_025C_0v40 | | | | | | | |
| sky130_fd_sc_hd__dfrtp_1 | the kit ships no Liberty at ff_025C_0v40 | | | | | | | |

## Accuracy

`make test` checks every committed file with an independent bench (`tests/liberty_bench.tcl`: its own deck and
measurement, OpenSTA's `report_dcalc` for the file): CLK->Q between index points within 3 % at tt_025C_1v80, tt_025C_0v50
and ss_n40C_0v50, and setup and hold of D at one point per cell and corner within the stated resolution (checks
`liberty_acc_*` of `tests/check_liberty.tcl`; their per-corner CPU time in `build/logs/liberty_acc_times.txt`).

