# Device choice

Devices, lengths and widths chosen for the lowest supply and the least energy
at every corner, on the hand-written schematics first (`cells/<cell>/<cell>.spice`), then
drawn (see "Layout" below) and measured on the extracted cells by the toggle bench at every
corner (`reports/topology.md`) and under local mismatch (`reports/mismatch.md`); those
reports, not the schematic tables here, give each cell's lowest supply.

## The choice

| cells | role | nfet | W / L (um) | pfet | W / L (um) | implant per row |
|---|---|---|---|---|---|---|
| `hamsff__dfxtp_tg_1`, `hamsff__dfbbp_tg_1`, `hamsff__dfxtp_c2mos_1`, `hamsff__dfbbp_c2mos_1` | every role: clock inverters, transmission gates / clocked inverters, latch, keepers, output | `nfet_01v8` | 0.52 / 0.15 | `pfet_01v8_hvt` | 0.84 / 0.15 | hvtp over the pfet band, no lvtn |
| `hamsff__dfxtp_nand_1`, `hamsff__dfbbp_nand_1` | every role: clock inverter, clocked NAND2s, latch NANDs, output | `nfet_01v8` | 0.52 / 0.40 (study: 0.50) | `pfet_01v8` | 0.52 / 0.20 | none (no lvtn) |

Before the study every cell used `nfet_01v8_lvt` 0.52 / 0.15 with `pfet_01v8` 0.84 / 0.15.
The NAND cells' devices are to change to candidate h6 of the study on the extracted cells
(`pfet_01v8_hvt` 0.42 / 0.15 with the same nfets; "The NAND-MSFF" below), which removes the
static hazard of their latches; that change waits for the characteriser (see there).
The roles of every schematic device are listed in one place, `study/roles.tcl` (clk, pass,
fwd, keep, out; a device missing there, or a name there missing from the schematic, is an
error). The study tried per-role choices too (weak keepers, smaller clock inverters); none
beat one pair per cell (tables below), so each cell keeps one flavour per side per row.

## Why: the numbers

### The chosen devices at every corner

Hand-written schematics as committed (`study/cand_final.tcl`: `chosen asis`), each corner one
ngspice session beside kit dfxtp_1 and dfrtp_1 from the kit's schematic netlist: schematics
beside schematics, neither with wiring (the extracted cells against the kit extracted alike are
in `reports/topology.md`). Supply grids: tt and sf 0.5 V down to
0.125 V in 25 mV steps; ss, ff and fs 0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15 V; tt and ss at 125 C and -40 C 0.5, 0.4, 0.3, 0.25, 0.2 V (a corner missing from the table did not finish in this session). Energy, clock-to-Q and the minimum-energy point at tt;
leakage at 0.5 V tt from `-leakonly` (D held low, then high, CLK low after one pulse; the
cell's own supply only).

| candidate | cell | tt | ss | ff | sf | fs | tt_125 | ss_125 | worst | E at 0.5 V tt (fJ) | CLK->Q at 0.5 V tt (us) | min-energy point tt (V, fJ) | leakage 0.5 V tt Q=0 / Q=1 (pW) | area est. (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen | dfxtp_tg_1 | 0.15 | 0.2 | 0.15 | 0.3 | 0.25 | 0.2 | 0.2 | 0.3 | 4.48 | 2.77 | 0.3, 2.26 | 0.1 / 0.0845 | 35.0 |
| chosen | dfbbp_tg_1 | 0.15 | 0.2 | 0.15 | 0.3 | 0.35 | 0.2 | 0.2 | 0.35 | 4.61 | 2.94 | 0.325, 2.35 | 0.113 / 0.0968 | 47.5 |
| chosen | dfxtp_c2mos_1 | 0.175 | 0.25 | 0.15 | 0.325 | 0.25 | 0.2 | 0.2 | 0.325 | 4.44 | 2.85 | 0.3, 2.16 | 0.113 / 0.0914 | 40.0 |
| chosen | dfbbp_c2mos_1 | 0.175 | 0.25 | 0.15 | 0.325 | 0.3 | 0.2 | 0.2 | 0.325 | 4.55 | 2.89 | 0.3, 2.25 | 0.102 / 0.105 | 55.1 |
| chosen | dfxtp_nand_1 | 0.25 | 0.3 | 0.2 | 0.375 | 0.3 | 0.3 | 0.25 | 0.375 | 6.41 | 1.36 | 0.375, 4.44 | 1.23 / 1.24 | 68.7 |
| chosen | dfbbp_nand_1 | 0.225 | 0.4 | 0.2 | 0.325 | 0.35 | 0.4 | 0.3 | 0.4 | 6.61 | 1.51 | 0.4, 4.82 | 1.59 / 1.79 | 76.9 |
| kit | sky130_fd_sc_hd__dfxtp_1 | 0.15 | 0.25 | 0.15 | 0.45 | 0.35 | 0.2 | 0.2 | 0.45 | 3.86 | 3.2 | 0.325, 1.97 | 0.114 / 0.128 | - |
| kit | sky130_fd_sc_hd__dfrtp_1 | 0.175 | 0.3 | 0.15 | 0.45 | 0.35 | 0.2 | 0.2 | 0.45 | 3.76 | 3.19 | 0.325, 1.93 | 0.0894 / 0.134 | - |

Not run: tt and ss at -40 C. `bench/fo4.tcl` measures the FO4 delay there only at 0.5 V
(0.3 ms at tt -40 C); below it the first, "generous" window is too short and the `meas`
fails, so the bench has no clock period (`FO4: fewer than two measured supplies at tt_m40`).
At tt 125 C it measured a negative delay at 0.25 V (tr = -5.9 us); `study/run.tcl` replaces
such a point by the geometric mean of its neighbours and says so. Both belong to the bench
(bench/fo4.tcl), which has since measured FO4 from the sweep's higher supplies down.

Reproduce (one corner; `-supplies` as above):

```
tclsh study/run.tcl study/cand_final.tcl sf build/study/final -supplies "0.5 0.45 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225 0.2 0.175 0.15 0.125"
tclsh study/run.tcl study/cand_final.tcl tt build/study/final -leakonly
tclsh study/report.tcl build/study/final
```

### Against the specification's targets

The study above compares schematics; whether the extracted cells reach the specification's
targets is measured by `make` (reports/topology.md, reports/cells.md) and held by
`tests/check_targets.tcl`. Every target not yet met is a row of
[not-yet-met.md](not-yet-met.md), with the bound of its miss: that list is the one status.

### The candidates

Every candidate applied to all six schematics, at tt, sf and fs (0.5, 0.4, 0.35, 0.3, 0.25,
0.2, 0.15 V), `study/cand_r2.tcl`:

| candidate | cell | tt | sf | fs | worst | E at 0.5 V tt (fJ) | CLK->Q at 0.5 V tt (us) | min-energy point tt (V, fJ) | leakage 0.5 V tt Q=0 / Q=1 (pW) | area est. (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| base | dfxtp_tg_1 | 0.4 | 0.5 | 0.4 | 0.5 | 5.76 | 0.463 | 0.5, 5.76 | 15.2 / 15.2 | 35.0 |
| base | dfbbp_tg_1 | 0.35 | - | 0.5 | - | 6.5 | 0.492 | 0.5, 6.5 | 25 / 25 | 47.5 |
| base | dfxtp_c2mos_1 | 0.4 | - | 0.4 | - | 5.54 | 0.477 | 0.5, 5.54 | 15.2 / 14.4 | 40.0 |
| base | dfbbp_c2mos_1 | 0.35 | - | 0.5 | - | 6.14 | 0.479 | 0.5, 6.14 | 25 / 21.1 | 55.1 |
| base | dfxtp_nand_1 | 0.3 | 0.5 | 0.5 | 0.5 | 7.66 | 0.746 | 0.5, 7.66 | 30.1 / 30.2 | 52.6 |
| base | dfbbp_nand_1 | 0.35 | - | 0.5 | - | 8.64 | 0.823 | 0.5, 8.64 | 39.9 / 44.8 | 55.1 |
| kit | sky130_fd_sc_hd__dfxtp_1 | 0.15 | 0.5 | 0.35 | 0.5 | 3.87 | 3.15 | 0.3, 1.99 | 0.114 / 0.128 | - |
| kit | sky130_fd_sc_hd__dfrtp_1 | 0.2 | 0.5 | 0.35 | 0.5 | 3.77 | 3.16 | 0.3, 1.96 | 0.103 / 0.134 | - |
| nl035 | dfxtp_tg_1 | 0.5 | - | 0.4 | - | 5.86 | 0.362 | 0.5, 5.86 | 15 / 15 | 40.5 |
| nl035 | dfbbp_tg_1 | 0.4 | - | 0.5 | - | 6.6 | 0.366 | 0.5, 6.6 | 24.8 / 24.8 | 55.2 |
| nl035 | dfxtp_c2mos_1 | 0.5 | - | 0.5 | - | 5.82 | 0.376 | 0.5, 5.82 | 15 / 14.2 | 46.6 |
| nl035 | dfbbp_c2mos_1 | 0.5 | - | - | - | 6.36 | 0.369 | 0.5, 6.36 | 24.8 / 20.9 | 64.3 |
| nl035 | dfxtp_nand_1 | 0.5 | 0.5 | 0.5 | 0.5 | 8.24 | 0.567 | 0.5, 8.24 | 29.8 / 29.9 | 61.8 |
| nl035 | dfbbp_nand_1 | 0.5 | - | 0.4 | - | 9.28 | 0.625 | 0.5, 9.28 | 39.6 / 44.6 | 67.6 |
| n05p20 | dfxtp_tg_1 | 0.2 | 0.4 | 0.25 | 0.4 | 4.96 | 1.27 | 0.4, 3.5 | 0.655 / 0.639 | 44.6 |
| n05p20 | dfbbp_tg_1 | 0.25 | 0.4 | 0.3 | 0.4 | 5.05 | 1.3 | 0.4, 3.73 | 0.996 / 0.981 | 60.9 |
| n05p20 | dfxtp_c2mos_1 | 0.2 | 0.3 | 0.3 | 0.3 | 5.08 | 1.31 | 0.4, 3.49 | 0.654 / 0.6 | 51.5 |
| n05p20 | dfbbp_c2mos_1 | 0.2 | 0.4 | 0.3 | 0.4 | 5.17 | 1.31 | 0.4, 3.69 | 1.01 / 0.885 | 71.2 |
| n05p20 | dfxtp_nand_1 | 0.25 | 0.3 | 0.3 | 0.3 | 6.47 | 1.41 | 0.4, 4.58 | 1.23 / 1.26 | 68.7 |
| n05p20 | dfbbp_nand_1 | 0.2 | 0.3 | 0.35 | 0.35 | 6.63 | 1.53 | 0.4, 4.9 | 1.59 / 1.79 | 76.9 |
| n05p18 | dfxtp_tg_1 | 0.3 | 0.4 | 0.3 | 0.4 | 5.56 | 1.04 | 0.4, 4.11 | 1.03 / 1.01 | 44.6 |
| n05p18 | dfbbp_tg_1 | 0.25 | 0.35 | 0.35 | 0.35 | 5.73 | 1.09 | 0.4, 4.47 | 1.62 / 1.61 | 60.9 |
| n05p18 | dfxtp_c2mos_1 | 0.35 | 0.5 | 0.3 | 0.5 | 5.69 | 1.1 | 0.4, 4.1 | 1.05 / 0.92 | 51.5 |
| n05p18 | dfbbp_c2mos_1 | 0.3 | 0.5 | 0.35 | 0.5 | 5.84 | 1.1 | 0.4, 4.41 | 1.64 / 1.38 | 71.2 |
| n05p18 | dfxtp_nand_1 | 0.3 | 0.35 | 0.35 | 0.35 | 7.33 | 1.4 | 0.4, 5.51 | 1.98 / 2.01 | 68.7 |
| n05p18 | dfbbp_nand_1 | 0.2 | 0.3 | 0.35 | 0.35 | 7.57 | 1.58 | 0.4, 6.02 | 2.6 / 2.93 | 76.9 |
| kitfl | dfxtp_tg_1 | 0.15 | 0.3 | 0.25 | 0.3 | 4.48 | 2.81 | 0.3, 2.25 | 0.1 / 0.0845 | 35.0 |
| kitfl | dfbbp_tg_1 | 0.15 | 0.3 | 0.35 | 0.35 | 4.6 | 2.97 | 0.3, 2.36 | 0.113 / 0.0968 | 47.5 |
| kitfl | dfxtp_c2mos_1 | 0.2 | 0.35 | 0.25 | 0.35 | 4.45 | 2.89 | 0.3, 2.15 | 0.113 / 0.0914 | 40.0 |
| kitfl | dfbbp_c2mos_1 | 0.2 | 0.35 | 0.3 | 0.35 | 4.56 | 2.93 | 0.3, 2.24 | 0.102 / 0.105 | 55.1 |
| kitfl | dfxtp_nand_1 | 0.2 | 0.3 | 0.35 | 0.35 | 5.49 | 2.63 | 0.3, 2.68 | 0.157 / 0.176 | 52.6 |
| kitfl | dfbbp_nand_1 | 0.2 | 0.3 | - | - | 5.71 | 3.08 | 0.3, 2.88 | 0.179 / 0.227 | 55.1 |
| weakkeep | dfxtp_tg_1 | 0.3 | 0.5 | 0.5 | 0.5 | 5.24 | 0.452 | 0.5, 5.24 | 10.2 / 10.2 | 35.6 |
| weakkeep | dfbbp_tg_1 | 0.3 | 0.5 | 0.5 | 0.5 | 5.65 | 0.479 | 0.5, 5.65 | 15.1 / 15.1 | 48.6 |
| weakkeep | dfxtp_c2mos_1 | 0.3 | - | 0.5 | - | 5.13 | 0.455 | 0.5, 5.13 | 15 / 9.93 | 41.1 |
| weakkeep | dfbbp_c2mos_1 | 0.35 | - | 0.5 | - | 5.58 | 0.464 | 0.5, 5.58 | 24.8 / 13 | 56.7 |
| weakkeep | dfxtp_nand_1 | 0.25 | 0.35 | 0.5 | 0.5 | 7.31 | 1.14 | 0.5, 7.31 | 29.9 / 20.5 | 53.1 |
| weakkeep | dfbbp_nand_1 | 0.25 | 0.5 | 0.5 | 0.5 | 8.11 | 1.19 | 0.5, 8.11 | 39.7 / 30.3 | 55.9 |

A second round at fs (`study/cand_r3.tcl`) asked whether shorter n or narrower devices keep
the n05p20 supplies at less energy; none went below n05p20 at fs:

| candidate | cell | fs | worst | E at 0.5 V tt (fJ) | CLK->Q at 0.5 V tt (us) | min-energy point tt (V, fJ) | leakage 0.5 V tt Q=0 / Q=1 (pW) | area est. (um2) |
|---|---|---|---|---|---|---|---|---|
| n035p20 | dfxtp_tg_1 | 0.3 | 0.3 | - | - | - | - | 40.5 |
| n035p20 | dfbbp_tg_1 | 0.3 | 0.3 | - | - | - | - | 55.2 |
| n035p20 | dfxtp_c2mos_1 | 0.35 | 0.35 | - | - | - | - | 46.6 |
| n035p20 | dfbbp_c2mos_1 | 0.35 | 0.35 | - | - | - | - | 64.3 |
| n035p20 | dfxtp_nand_1 | 0.3 | 0.3 | - | - | - | - | 61.8 |
| n035p20 | dfbbp_nand_1 | 0.35 | 0.35 | - | - | - | - | 67.6 |
| kit | sky130_fd_sc_hd__dfxtp_1 | 0.35 | 0.35 | - | - | - | - | - |
| kit | sky130_fd_sc_hd__dfrtp_1 | 0.35 | 0.35 | - | - | - | - | - |
| n05p20m | dfxtp_tg_1 | 0.3 | 0.3 | - | - | - | - | 44.6 |
| n05p20m | dfbbp_tg_1 | 0.3 | 0.3 | - | - | - | - | 60.9 |
| n05p20m | dfxtp_c2mos_1 | 0.3 | 0.3 | - | - | - | - | 51.5 |
| n05p20m | dfbbp_c2mos_1 | 0.35 | 0.35 | - | - | - | - | 71.2 |
| n05p20m | dfxtp_nand_1 | 0.3 | 0.3 | - | - | - | - | 68.7 |
| n05p20m | dfbbp_nand_1 | 0.35 | 0.35 | - | - | - | - | 76.9 |
| n025p20 | dfxtp_tg_1 | 0.35 | 0.35 | - | - | - | - | 37.8 |
| n025p20 | dfbbp_tg_1 | 0.35 | 0.35 | - | - | - | - | 51.4 |
| n025p20 | dfxtp_c2mos_1 | 0.3 | 0.3 | - | - | - | - | 43.3 |
| n025p20 | dfbbp_c2mos_1 | 0.35 | 0.35 | - | - | - | - | 59.7 |
| n025p20 | dfxtp_nand_1 | 0.35 | 0.35 | - | - | - | - | 57.2 |
| n025p20 | dfbbp_nand_1 | 0.35 | 0.35 | - | - | - | - | 61.3 |
| n05p20k | dfxtp_tg_1 | 0.35 | 0.35 | - | - | - | - | 43.7 |
| n05p20k | dfbbp_tg_1 | 0.3 | 0.3 | - | - | - | - | 60.1 |
| n05p20k | dfxtp_c2mos_1 | 0.35 | 0.35 | - | - | - | - | 50.6 |
| n05p20k | dfbbp_c2mos_1 | 0.35 | 0.35 | - | - | - | - | 70.4 |
| n05p20k | dfxtp_nand_1 | 0.3 | 0.3 | - | - | - | - | 68.3 |
| n05p20k | dfbbp_nand_1 | 0.35 | 0.35 | - | - | - | - | 76.5 |

Names: `base` the pre-study pair (nfet_01v8_lvt 0.52/0.15, pfet_01v8 0.84/0.15); `nl035`
nfet_01v8_lvt 0.42/0.35 with pfet_01v8 0.84/0.15; `n05p20` nfet_01v8 0.52/0.5 with pfet_01v8
0.52/0.2; `n05p18` nfet_01v8 0.52/0.5 with pfet_01v8 0.84/0.18; `kitfl` the kit's flavours
nfet_01v8 0.52/0.15 with pfet_01v8_hvt 0.84/0.15; `weakkeep` base with the keepers (role keep)
nfet_01v8 0.42/0.18 and pfet_01v8 0.42/0.25; r3: `n035p20` 0.42/0.35 n with 0.42/0.2 p,
`n05p20m` 0.42/0.5 n with 0.42/0.2 p, `n025p20` 0.52/0.25 n with 0.42/0.2 p, `n05p20k`
n05p20 with smaller clock inverters (n 0.42/0.35, p 0.42/0.2) and keepers (n 0.42/0.5,
p 0.42/0.2).

A third round (`study/cand_r4.tcl`) tried the kit's flavours with the narrowest nfet
(`kitn42`: nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.84/0.15; `kitn42p63`: the same with the
pfet at 0.63) for less switched capacitance, at sf and fs:

| candidate | cell | sf | fs | worst | E at 0.5 V tt (fJ) | CLK->Q at 0.5 V tt (us) | min-energy point tt (V, fJ) | leakage 0.5 V tt Q=0 / Q=1 (pW) | area est. (um2) |
|---|---|---|---|---|---|---|---|---|---|
| kitn42 | dfxtp_tg_1 | 0.3 | 0.5 | 0.5 | - | - | - | - | 35.0 |
| kitn42 | dfbbp_tg_1 | 0.3 | - | - | - | - | - | - | 47.5 |
| kitn42 | dfxtp_c2mos_1 | 0.35 | 0.5 | 0.5 | - | - | - | - | 40.0 |
| kitn42 | dfbbp_c2mos_1 | 0.35 | - | - | - | - | - | - | 55.1 |
| kitn42 | dfxtp_nand_1 | 0.3 | - | - | - | - | - | - | 52.6 |
| kitn42 | dfbbp_nand_1 | 0.3 | - | - | - | - | - | - | 55.1 |
| kit | sky130_fd_sc_hd__dfxtp_1 | 0.5 | 0.35 | 0.5 | - | - | - | - | - |
| kit | sky130_fd_sc_hd__dfrtp_1 | 0.5 | 0.35 | 0.5 | - | - | - | - | - |
| kitn42p63 | dfxtp_tg_1 | 0.3 | 0.5 | 0.5 | - | - | - | - | 35.0 |
| kitn42p63 | dfbbp_tg_1 | 0.3 | - | - | - | - | - | - | 47.5 |
| kitn42p63 | dfxtp_c2mos_1 | 0.35 | 0.5 | 0.5 | - | - | - | - | 40.0 |
| kitn42p63 | dfbbp_c2mos_1 | 0.35 | - | - | - | - | - | - | 55.1 |
| kitn42p63 | dfxtp_nand_1 | 0.3 | - | - | - | - | - | - | 52.6 |
| kitn42p63 | dfbbp_nand_1 | 0.3 | - | - | - | - | - | - | 55.1 |

### What it says

- The pre-study pair is the worst tried: its pfet_01v8 at L = 0.15 leaks 1e-11 A/um (tt),
  20-800x the other pfets, and its nfet_01v8_lvt is about 40x stronger in sf than in fs; lowest
  supplies 0.3-0.4 V at tt, 0.4-0.5 V at fs and 0.5 V or above at sf, worse than the kit
  at tt and fs.
- Longer nfet_01v8_lvt (0.35) did not help: it is stronger than at L = 0.15 (the kit's
  models show a reverse short-channel effect at low VDD) and the pfet_01v8 leakage stays.
- nfet_01v8 L = 0.5 with pfet_01v8 L = 0.2 (n05p20) balances the subthreshold currents at tt
  (In/Ip per um 1.4 at 0.3 V) with a corner spread of 461 against 1035 for the pre-study pair
  (`reports/devices.md`), and pfet_01v8 at L = 0.2 leaks 150x less than at 0.15: lowest
  supplies 0.2-0.25 V tt, 0.3-0.4 V sf, 0.25-0.35 V fs, but 28-40 % more area (every gate
  column 0.35 um longer) and more switched capacitance.
- The kit's own flavours at our widths (kitfl) have the largest DC spread (13084) and still
  toggle lowest at tt (0.15-0.2 V) and at sf (0.3-0.35 V), with the least energy at 0.5 V of
  all candidates and no area cost: the flip-flop's lowest supply is not the inverter's DC
  balance (Eq. 5) alone. At sf the kit's dfxtp_1 fails below 0.45-0.5 V and ours below 0.3-0.325 V: the
  same flavours, other widths (our pfets 0.84 um against the nfets' 0.52 um). The DC table
  predicted the direction for n05p20 but not the ranking; the flip-flop bench decided.
- The NAND-MSFF is the exception: with the kit's flavours `hamsff__dfbbp_nand_1` does not toggle at fs
  even at 0.5 V (likely its NAND3s: three nfets in series against pfet_01v8_hvt, which is the
  fast side at fs), so the NAND cells take n05p20, the best NAND pair at the worst corner in
  round 2 (0.3 / 0.35 V). On the 25 mV grid and at ss it does worse (0.375 V sf, 0.40 V ss
  for dfbbp_nand), and `hamsff__dfxtp_nand_1` fails at sf 0.35 and 0.325 V but toggles at
  0.3 V ("Q did not change at edge 7", after four good edges): a race at the clock edge
  rather than a level problem, to be looked at with the single local clock inverter I0 and
  its L = 0.5 nfet first. For `hamsff__dfxtp_nand_1` alone the kit's flavours came within
  one 50 mV step of n05p20 at the worst corner in round 2 (0.35 against 0.3 V, fs) at 15 %
  less energy and no extra area; a 25 mV comparison of the two at sf, fs and ss is the next
  run for the NAND cells.
- Per role: weaker keepers (weakkeep) made the TG and C2MOS cells worse at sf and fs (0.5 V);
  smaller clock inverters and keepers (n05p20k) gained nothing at fs. One pair per cell it is.
- Energy at 0.5 V is not leakage: the cells' leakage at 0.5 V tt is 0.08-0.11 pW for the TG and C2MOS cells and 1.2-1.8 pW for the NAND cells (0.09-0.13 pW for the kit cells), at most 0.12 fJ of the 4.4-6.6 fJ per cycle, over the 65 us period. The rest is switched capacitance: with the kit's
  flavours the TG and C2MOS cells still take 15-23 % more energy per cycle than the kit's, so
  less capacitance is the way, but not by narrowing the nfets: at 0.42 um (the last round) the TG
  and C2MOS cells no longer toggle at fs below 0.5 V (the nfet is the slow side there).
  Narrower pfets or smaller clock inverters alone, role by role, are the runs left.


## Energy: widths per role on the extracted cells

The specification asks for less energy than the kit at 0.5 V: every plain TG and C2MOS cell at
most 0.9x kit `sky130_fd_sc_hd__dfxtp_1`, every set/reset TG and C2MOS cell at most 0.9x
`sky130_fd_sc_hd__dfrtp_1`, the NAND cells at most 1.2x, at 0.5 V tt_027C and at the
minimum-energy point, against the kit cell extracted alike, without raising any cell's stated
lowest supply. This study sizes each device role (`hamsff::device_roles` in
tech/hamsff_tech.tcl: clk, pass, fwd, keep, out; every gate column of every layout script names
its role) on the extracted cells: `study/run.tcl -extracted` draws each candidate with the
cell's own layout script (`scripts/build_cell.tcl CELL OUTDIR DEVICES`: the candidate
replaces the cell's `devices` option), extracts it with `scripts/extract.tcl` as `make` does, and runs it in the
toggle bench (bench/toggle.tcl, its own tolerances, FO4 clock rule) beside the kit's flip-flops
extracted alike, one session per candidate and corner. The roles of the layout scripts were
checked against the schematics' (study/roles.tcl): a candidate with a different width per
role, drawn, extracted and compared by netgen with the schematic written for the same
candidate, matches for all six cells; a width changed in the schematic alone gives property
errors. Every candidate draws at the cell's own area (each band holds every width tried; the
cell width is set by its columns, reports/cells.md). A candidate's stated lowest supply (every
bench corner and the mismatch run) is measured by `make` only for the one chosen
(reports/mismatch.md, reports/stated_supply.csv); the study's per-corner points are what the
choice is made on.

### TG and C2MOS cells

Candidates (`study/cand_energy2.tcl`, `study/cand_energy3.tcl`; `nfet_01v8` / `pfet_01v8_hvt`
W in um, L = 0.15 um):

| candidate | clk | pass | fwd | keep | out |
|---|---|---|---|---|---|
| cur (the cells today) | 0.52 / 0.84 | 0.52 / 0.84 | 0.52 / 0.84 | 0.52 / 0.84 | 0.52 / 0.84 |
| u42 | 0.42 / 0.42 | 0.42 / 0.42 | 0.42 / 0.42 | 0.42 / 0.42 | 0.42 / 0.42 |
| r1 | 0.42 / 0.42 | 0.42 / 0.42 | 0.42 / 0.64 | 0.42 / 0.42 | 0.42 / 0.64 |
| r2 | 0.42 / 0.42 | 0.42 / 0.42 | 0.52 / 0.84 | 0.42 / 0.42 | 0.52 / 0.84 |
| r3 | 0.42 / 0.64 | 0.42 / 0.42 | 0.42 / 0.64 | 0.42 / 0.42 | 0.42 / 0.64 |
| t1 | 0.42 / 0.42 | 0.42 / 0.42 | 0.52 / 0.84 | 0.52 / 0.84 | 0.52 / 0.84 |
| t2 | 0.42 / 0.42 | 0.42 / 0.42 | 0.52 / 0.84 | 0.42 / 0.64 | 0.52 / 0.84 |
| t3 | 0.52 / 0.84 | 0.42 / 0.42 | 0.52 / 0.84 | 0.52 / 0.84 | 0.52 / 0.84 |
| t4 | 0.42 / 0.42 | 0.52 / 0.84 | 0.52 / 0.84 | 0.52 / 0.84 | 0.52 / 0.84 |
| t5 | 0.42 / 0.64 | 0.42 / 0.42 | 0.52 / 0.84 | 0.42 / 0.42 | 0.52 / 0.84 |

The n band takes at most 0.52 um; at W = 0.36 um (the models' smallest bin) ngspice stopped
("could not find a valid modelname"), so 0.42 um is the floor on both sides. Lowest toggling
supply (V) per corner (`-`: fails at the top supply swept; a corner left blank was not run for
that candidate), energy and CLK->Q (mean of rise and fall) at 0.5 V tt_027C, minimum-energy
point at tt_027C; the kit rows come from the sessions of the first candidate (`sf`, `fs`: the
27 C corners):

| candidate | cell | tt | sf | fs | ss_n40C | worst | E at 0.5 V tt (fJ) | CLK->Q at 0.5 V tt (us) | min-energy point tt (V, fJ) |
|---|---|---|---|---|---|---|---|---|---|
| cur | dfxtp_tg_1 | 0.125 | 0.3 | 0.2 | 0.375 | 0.375 | 8.39 | 4.77 | 0.25, 2.88 |
| cur | dfxtp_c2mos_1 | 0.125 | 0.325 | 0.25 | 0.375 | 0.375 | 9.23 | 5.82 | 0.225, 3.03 |
| cur | dfbbp_tg_1 | 0.125 | 0.3 | 0.575 | 0.375 | 0.575 | 9.59 | 5.37 | 0.25, 3.21 |
| cur | dfbbp_c2mos_1 | 0.125 | 0.325 | 0.7 | 0.375 | 0.7 | 11.5 | 7 | 0.225, 3.54 |
| kit | sky130_fd_sc_hd__dfxtp_1 | 0.15 | 0.4 | 0.55 | 0.425 | 0.55 | 7.49 | 4.83 | 0.25, 2.62 |
| kit | sky130_fd_sc_hd__dfrtp_1 | 0.15 | 0.4 | 0.575 | 0.425 | 0.575 | 7.62 | 6.07 | 0.25, 2.61 |
| kit | sky130_fd_sc_hd__dfbbp_1 | 0.15 | 0.4 | 0.7 | 0.425 | 0.7 | 8.65 | 9.21 | 0.25, 3.2 |
| u42 | dfxtp_tg_1 | 0.125 | - | 0.55 | 0.4 | - | 7.08 | 6.19 | 0.25, 2.35 |
| u42 | dfxtp_c2mos_1 | 0.125 | - | 0.7 | 0.4 | - | 7.92 | 7.71 | 0.225, 2.49 |
| u42 | dfbbp_tg_1 | 0.125 | - | 0.8 | 0.4 | - | 8.12 | 7.01 | 0.25, 2.63 |
| u42 | dfbbp_c2mos_1 | 0.125 | - | 0.8 | 0.4 | - | 10 | 9.55 | 0.225, 2.96 |
| r1 | dfxtp_tg_1 | 0.125 | 0.325 | 0.55 | 0.4 | 0.55 | 7.15 | 5.36 | 0.25, 2.37 |
| r1 | dfxtp_c2mos_1 | 0.125 | 0.375 | 0.7 | 0.4 | 0.7 | 8 | 6.79 | 0.225, 2.52 |
| r1 | dfbbp_tg_1 | 0.125 | 0.325 | 0.8 | 0.4 | 0.8 | 8.23 | 6.13 | 0.25, 2.67 |
| r1 | dfbbp_c2mos_1 | 0.125 | 0.375 | - | 0.4 | - | 10.2 | 8.6 | 0.225, 3.01 |
| r2 | dfxtp_tg_1 | 0.125 | 0.325 | 0.3 | 0.4 | 0.4 | 7.27 | 5.44 | 0.25, 2.44 |
| r2 | dfxtp_c2mos_1 | 0.125 | 0.375 | 0.7 | 0.375 | 0.7 | 8.11 | 6.98 | 0.225, 2.61 |
| r2 | dfbbp_tg_1 | 0.125 | 0.325 | 0.7 | 0.375 | 0.7 | 8.37 | 6.04 | 0.25, 2.75 |
| r2 | dfbbp_c2mos_1 | 0.125 | 0.375 | 0.8 | 0.375 | 0.8 | 10.3 | 8.81 | 0.225, 3.1 |
| r3 | dfxtp_tg_1 | 0.125 | 0.325 | 0.575 | 0.4 | 0.575 | 7.26 | 4.47 | 0.25, 2.41 |
| r3 | dfxtp_c2mos_1 | 0.125 | 0.375 | 0.7 | 0.4 | 0.7 | 8.13 | 5.72 | 0.225, 2.56 |
| r3 | dfbbp_tg_1 | 0.125 | 0.325 | 0.8 | 0.4 | 0.8 | 8.33 | 5.31 | 0.25, 2.71 |
| r3 | dfbbp_c2mos_1 | 0.125 | 0.375 | - | 0.4 | - | 10.3 | 7.68 | 0.225, 3.04 |
| t1 | dfxtp_tg_1 | 0.125 | 0.325 | 0.25 | - | - | 7.46 | 5.47 | 0.25, 2.54 |
| t1 | dfxtp_c2mos_1 | 0.125 | 0.375 | 0.7 | - | - | 8.49 | 7.26 | 0.225, 2.74 |
| t1 | dfbbp_tg_1 | 0.125 | 0.325 | 0.7 | - | - | 8.64 | 6.08 | 0.25, 2.87 |
| t1 | dfbbp_c2mos_1 | 0.125 | 0.4 | 0.8 | - | - | 10.7 | 9.11 | 0.225, 3.24 |
| t2 | dfxtp_tg_1 | 0.125 | 0.325 | 0.25 | - | - | 7.34 | 5.45 | 0.25, 2.47 |
| t2 | dfxtp_c2mos_1 | 0.125 | 0.35 | 0.7 | - | - | 8.26 | 7.09 | 0.225, 2.65 |
| t2 | dfbbp_tg_1 | 0.125 | 0.325 | 0.7 | - | - | 8.49 | 6.07 | 0.25, 2.79 |
| t2 | dfbbp_c2mos_1 | 0.125 | 0.375 | 0.8 | - | - | 10.5 | 8.93 | 0.225, 3.15 |
| t3 | dfxtp_tg_1 | 0.125 | 0.3 | 0.3 | 0.425 | 0.425 | 7.79 | 4.67 | 0.25, 2.67 |
| t3 | dfxtp_c2mos_1 | 0.125 | 0.375 | 0.7 | 0.425 | 0.7 | 8.85 | 6.13 | 0.225, 2.89 |
| t3 | dfbbp_tg_1 | 0.125 | 0.3 | 0.575 | 0.425 | 0.575 | 8.96 | 5.3 | 0.25, 3 |
| t3 | dfbbp_c2mos_1 | 0.125 | 0.375 | 0.7 | 0.425 | 0.7 | 11 | 7.42 | 0.225, 3.38 |
| t4 | dfxtp_tg_1 | 0.125 | 0.325 | 0.3 | 0.375 | 0.375 | 8.07 | 5.65 | 0.25, 2.76 |
| t4 | dfxtp_c2mos_1 | 0.15 | 0.3 | 0.4 | 0.375 | 0.4 | 8.87 | 7 | 0.225, 2.88 |
| t4 | dfbbp_tg_1 | 0.125 | 0.325 | 0.7 | 0.375 | 0.7 | 9.27 | 6.24 | 0.25, 3.09 |
| t4 | dfbbp_c2mos_1 | 0.15 | 0.3 | 0.7 | 0.4 | 0.7 | 11.1 | 8.8 | 0.225, 3.39 |
| t5 | dfxtp_tg_1 | 0.125 | 0.325 | 0.3 | - | - | 7.37 | 4.53 | 0.25, 2.48 |
| t5 | dfxtp_c2mos_1 | 0.125 | 0.375 | 0.7 | - | - | 8.24 | 5.81 | 0.225, 2.65 |
| t5 | dfbbp_tg_1 | 0.125 | 0.325 | 0.7 | - | - | 8.47 | 5.19 | 0.25, 2.78 |
| t5 | dfbbp_c2mos_1 | 0.125 | 0.375 | 0.8 | - | - | 10.4 | 7.33 | 0.225, 3.14 |

What it says:
- **Widths alone do not reach 0.9x.** With every device at the floor (u42) the cells draw 7.08
  (dfxtp_tg_1, 0.945x kit dfxtp_1), 7.92 (dfxtp_c2mos_1, 1.06x), 8.12 (dfbbp_tg_1, 1.07x kit
  dfrtp_1) and 10.0 fJ (dfbbp_c2mos_1, 1.32x). The kit's dfxtp_1 draws 3.9 fJ from its
  schematic netlist and 7.49 fJ extracted (reports/topology.md, like with like): wiring and
  junctions are half of the energy, and in these cells every diffusion node between two gates is
  0.53 um long (the generator's 0.34 um contact/gate column pitch) where the kit's contacted
  pitch leaves 0.27 um. The 0.9x target needs the denser layout (diffusion shared at the
  contacted pitch), not narrower devices: rows of [not-yet-met.md](not-yet-met.md).
- **fs bounds every narrower candidate.** At fs_027C the nfets are slow (0.04x tt in
  subthreshold) and the hvt pfets fast (85x): a node held low by a narrow nfet sits above 10 %
  of the supply ("Q=0.0976 V after edge 3" for dfxtp_tg_1 u42 at 0.5 V) and the cell stops
  toggling. Narrowing the C2MOS stacks or the set/reset cells' NAND2s raises their fs lowest
  supply (dfxtp_c2mos_1 0.25 -> 0.7 V, dfbbp_tg_1 0.575 -> 0.7-0.8 V); narrowing the latch and
  output p devices raises sf (r1, u42).
- **What is left is small.** The candidates that keep every corner at or below the cell's stated
  lowest supply save 3-7 %: t4 (clock inverters at the floor) 3.8 % for dfxtp_tg_1 (sf 0.3 ->
  0.325 V, ss_n40C 0.375 V), 3.9 % for dfxtp_c2mos_1 (fs 0.4 V, under its stated 0.6 V); t3
  (pass devices at the floor) 7 % for dfxtp_tg_1 and 6.6 % for dfbbp_tg_1, but its ss_n40C
  session failed every flip-flop at 0.4 V, the kit's three included, and passed them at 0.375
  V: at ss_n40C the kit's own flip-flops moved from 0.375 to 0.425 V between two sessions that
  differ only in the other flip-flops they hold, so points there within 50 mV are within the
  study's noise.
- **The choice: the TG and C2MOS cells keep their devices** (one pair per side, the table at the
  top): no candidate reaches the target, and the 3-7 % the safe ones offer is not worth a
  stated supply at the edge of the study's noise; the widths are chosen again when the cells
  are redrawn at the contacted pitch, where the junctions that dominate shrink.

### The NAND-MSFF: a static hazard of its gated latches, removed by the pfets (not yet drawn)

With the devices of the first device study (`nfet_01v8` 0.52 / 0.40, `pfet_01v8` 0.52 / 0.20:
"ncur" below) `hamsff__dfxtp_nand_1` and `hamsff__dfbbp_nand_1` toggle at some supplies and not
at others below 0.6 V (ss_n40C: toggles at 0.6 and 0.575 V, fails at 0.55-0.475, toggles at
0.45-0.4; tt_n40C alike), so the bench's lowest supply (every higher point toggles) is 0.8 and
0.6 V. Waveforms of the schematic at tt_n40C 0.45 V (the bench's deck, internal nodes written)
show why. At the rising CLK edge the slave opens (b2 falls 0.0524 P after the edge) before clkb
has fallen (0.0533 P); while clkb falls, the master's first NAND a1 = NAND(D, clkb) rises through
its clkb pfet before clkb has turned off the clkb nfet of the second NAND a2 = NAND(a1, clkb):
a2 glitches low, the master latch (mq, mqb) flips, and the open slave passes the flipped value
on (Q falls at 0.0538 P and rises again at 0.0589 P: a missed toggle). Whether a2's glitch
flips the latch is a close race: the same deck with the time step capped 10x finer toggles at
every edge, and with 20 forced points along each clock edge it misses other edges. The race is
won by slowing a1's rise against clkb's fall, that is by the clocked NANDs' pfets: `pfet_01v8`
conducts 50x more than `nfet_01v8` at 0.3 V tt (reports/topology.md, "What each corner does to
the devices"), `pfet_01v8_hvt` 0.28x. Candidates (`study/cand_nand.tcl`, `cand_nand2.tcl`,
`cand_nand3.tcl`; n / p, W / L in um; `p` = `pfet_01v8`, `phvt` = `pfet_01v8_hvt`):

| candidate | clk | the NANDs |
|---|---|---|
| ncur (the cells before) | n 0.52 / 0.40, p 0.52 / 0.20 | n 0.52 / 0.40, p 0.52 / 0.20 |
| ncurc | n 0.52 / 0.15, p 0.42 / 0.20 | as ncur |
| m4 | n 0.52 / 0.15, p 0.52 / 0.20 | as ncur |
| m3, m6 | as the NANDs | n 0.52 / 0.25, p 0.52 / 0.20 (m3), 0.42 / 0.20 (m6) |
| m5 | as the NANDs | n 0.52 / 0.15, p 0.42 / 0.20 |
| nk, nk42, nk52 | as the NANDs | n 0.52 / 0.15, phvt 0.84 / 0.15 (nk); n 0.42, phvt 0.42 (nk42); n 0.52, phvt 0.42 (nk52) |
| h1, h2, h6 | as the NANDs | n 0.52 / 0.40, phvt 0.84, 0.64, 0.42 / 0.15 |
| h4 | as the NANDs | n 0.42 / 0.40, phvt 0.84 / 0.15 |

Only h2 and h6 ran at all nine corners; `-` marks a corner not run. The candidates ncur to nk52 ran the tt sweep; for m1 to m6, h1 and h4 the tt column and minimum-energy point read 0.5 V because only 0.5 V was run at tt. A lowest supply equal to the lowest one swept (fs 0.25 V, ss_n40C 0.35 V, tt_n40C 0.275 V) toggled at every point swept there.

| candidate | cell | tt | ss | ff | sf | fs | tt_n40C | ss_n40C | tt_125 | ss_125 | worst | E at 0.5 V tt (fJ) | CLK->Q at 0.5 V tt (us) | min-energy point tt (V, fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ncur | dfxtp_nand_1 | 0.3 | - | - | 0.375 | 0.3 | 0.55 | 0.575 | - | - | - | 11.2 | 2.16 | 0.35, 7.27 |
| ncur | dfbbp_nand_1 | 0.225 | - | - | 0.3 | 0.35 | 0.55 | 0.6 | - | - | - | 11.8 | 2.46 | 0.4, 8.21 |
| kit | sky130_fd_sc_hd__dfxtp_1 | 0.15 | 0.25 | 0.125 | 0.4 | 0.55 | 0.275 | 0.375 | 0.15 | 0.25 | 0.55 | 7.49 | 4.83 | 0.25, 2.62 |
| kit | sky130_fd_sc_hd__dfrtp_1 | 0.15 | 0.25 | 0.15 | 0.4 | 0.575 | 0.3 | 0.4 | 0.2 | 0.4 | 0.575 | 7.62 | 6.07 | 0.25, 2.61 |
| kit | sky130_fd_sc_hd__dfbbp_1 | 0.15 | 0.25 | 0.15 | 0.4 | 0.7 | 0.3 | 0.375 | 0.175 | 0.35 | 0.7 | 8.65 | 9.21 | 0.25, 3.2 |
| ncurc | dfxtp_nand_1 | 0.3 | - | - | 0.325 | 0.35 | 0.5 | 0.7 | - | - | - | 11 | 2.06 | 0.35, 7.08 |
| ncurc | dfbbp_nand_1 | 0.275 | - | - | 0.375 | 0.35 | 0.5 | 0.7 | - | - | - | 11.7 | 2.3 | 0.35, 8.07 |
| nk | dfxtp_nand_1 | 0.125 | - | - | 0.3 | 0.7 | 0.275 | 0.35 | - | - | - | 10.7 | 4.95 | 0.25, 3.58 |
| nk | dfbbp_nand_1 | 0.125 | - | - | 0.3 | 0.8 | 0.275 | 0.35 | - | - | - | 11.5 | 5.78 | 0.225, 3.8 |
| nk42 | dfxtp_nand_1 | 0.125 | - | - | 0.35 | 0.8 | 0.275 | 0.375 | - | - | - | 8.93 | 5.72 | 0.225, 2.87 |
| nk42 | dfbbp_nand_1 | 0.125 | - | - | 0.375 | - | 0.275 | 0.375 | - | - | - | 9.58 | 6.79 | 0.225, 3.05 |
| nk42c | dfxtp_nand_1 | 0.125 | - | - | 0.35 | 0.8 | 0.275 | 0.375 | - | - | - | 8.99 | 5.75 | 0.225, 2.92 |
| nk42c | dfbbp_nand_1 | 0.125 | - | - | 0.375 | - | 0.275 | 0.375 | - | - | - | 9.63 | 6.83 | 0.225, 3.1 |
| nk42c8 | dfxtp_nand_1 | 0.125 | - | - | 0.35 | 0.8 | 0.275 | 0.375 | - | - | - | 9.11 | 5.8 | 0.225, 2.95 |
| nk42c8 | dfbbp_nand_1 | 0.125 | - | - | 0.375 | - | 0.275 | 0.375 | - | - | - | 9.77 | 6.87 | 0.225, 3.13 |
| nk52 | dfxtp_nand_1 | 0.125 | - | - | 0.375 | 0.6 | 0.275 | 0.35 | - | - | - | 9.46 | 5.13 | 0.25, 3.23 |
| nk52 | dfbbp_nand_1 | 0.125 | - | - | 0.4 | 0.8 | 0.275 | 0.35 | - | - | - | 10.1 | 5.84 | 0.25, 3.42 |
| m1 | dfxtp_nand_1 | 0.5 | - | - | 0.275 | 0.7 | 0.275 | 0.35 | - | - | - | 10.1 | 6.77 | 0.5, 10.1 |
| m1 | dfbbp_nand_1 | 0.5 | - | - | 0.275 | 0.8 | 0.275 | 0.35 | - | - | - | 10.7 | 7.41 | 0.5, 10.7 |
| m2 | dfxtp_nand_1 | 0.5 | - | - | 0.375 | 0.35 | 0.5 | 0.6 | - | - | - | 10.1 | 1.82 | 0.5, 10.1 |
| m2 | dfbbp_nand_1 | 0.5 | - | - | 0.4 | 0.35 | 0.5 | 0.575 | - | - | - | 10.7 | 2.06 | 0.5, 10.7 |
| m3 | dfxtp_nand_1 | 0.5 | - | - | 0.35 | 0.35 | 0.5 | 0.6 | - | - | - | 10.6 | 1.93 | 0.5, 10.6 |
| m3 | dfbbp_nand_1 | 0.5 | - | - | 0.45 | 0.35 | 0.55 | 0.7 | - | - | - | 11.2 | 2.16 | 0.5, 11.2 |
| m4 | dfxtp_nand_1 | 0.5 | - | - | 0.375 | 0.35 | 0.5 | 0.7 | - | - | - | 11.1 | 2.08 | 0.5, 11.1 |
| m4 | dfbbp_nand_1 | 0.5 | - | - | 0.45 | 0.35 | 0.55 | 0.6 | - | - | - | 11.7 | 2.33 | 0.5, 11.7 |
| m5 | dfxtp_nand_1 | 0.5 | - | - | 0.4 | 0.6 | 0.4 | 0.525 | - | - | - | 9.53 | 3.42 | 0.5, 9.53 |
| m5 | dfbbp_nand_1 | 0.5 | - | - | 0.375 | 0.8 | 0.325 | 0.525 | - | - | - | 10.2 | 4.22 | 0.5, 10.2 |
| m6 | dfxtp_nand_1 | 0.5 | - | - | 0.375 | 0.35 | 0.45 | 0.6 | - | - | - | 10.1 | 1.9 | 0.5, 10.1 |
| m6 | dfbbp_nand_1 | 0.5 | - | - | 0.4 | 0.35 | 0.475 | 0.6 | - | - | - | 10.7 | 2.16 | 0.5, 10.7 |
| h1 | dfxtp_nand_1 | 0.5 | - | - | 0.325 | 0.25 | 0.3 | 0.35 | - | - | - | 11.9 | 3.48 | 0.5, 11.9 |
| h1 | dfbbp_nand_1 | 0.5 | - | - | 0.325 | 0.25 | 0.3 | 0.35 | - | - | - | 12.6 | 3.72 | 0.5, 12.6 |
| h2 | dfxtp_nand_1 | 0.175 | 0.25 | 0.125 | 0.325 | 0.25 | 0.275 | 0.35 | 0.175 | 0.175 | 0.35 | 11.3 | 3.13 | 0.3, 4.98 |
| h2 | dfbbp_nand_1 | 0.175 | 0.25 | 0.125 | 0.325 | 0.25 | 0.275 | 0.35 | 0.2 | 0.2 | 0.35 | 11.9 | 3.36 | 0.3, 5.23 |
| h4 | dfxtp_nand_1 | 0.5 | - | - | 0.35 | 0.25 | 0.3 | 0.35 | - | - | - | 11.4 | 3.4 | 0.5, 11.4 |
| h4 | dfbbp_nand_1 | 0.5 | - | - | 0.35 | 0.25 | 0.3 | 0.35 | - | - | - | 12.1 | 3.67 | 0.5, 12.1 |
| h6 | dfxtp_nand_1 | 0.175 | 0.275 | 0.125 | 0.4 | 0.25 | 0.275 | 0.375 | 0.15 | 0.225 | 0.4 | 10.6 | 3.87 | 0.3, 4.75 |
| h6 | dfbbp_nand_1 | 0.175 | 0.275 | 0.125 | 0.4 | 0.25 | 0.275 | 0.375 | 0.175 | 0.25 | 0.4 | 11.2 | 4.05 | 0.3, 4.97 |

- Every candidate with `pfet_01v8` in the NANDs (ncur, m3, m5, m6) toggles again below a
  failing supply at tt_n40C or ss_n40C or sf; a faster clock inverter alone (ncurc, m4) makes
  the failures monotonic but no lower (0.5-0.7 V at the cold corners).
- With `pfet_01v8_hvt` both cells toggle monotonically at every corner run, down to 0.275-0.35
  V at the cold corners. A short nfet (L = 0.15, nk*) then fails at fs (0.7-0.8 V: the series
  nfets of every NAND2 and NAND3 against the fast hvt pfets), the 0.40 um nfets keep fs at
  0.25 V or below (h*).
- **The choice: h6** (the NANDs' pfets `pfet_01v8_hvt` 0.42 / 0.15, the nfets unchanged), the least
  energy among the candidates that toggle monotonically at every corner: drawn (the cell
  scripts' `devices` option and the schematics alike), through DRC, LVS and the abutment
  testbeds, and run by `make` in the full toggle bench and the mismatch run beside every other
  cell, it gave: lowest supply per corner (tt, ss, ff, sf, fs, tt_n40C, ss_n40C, tt_125C,
  ss_125C) 0.175, 0.275, 0.1, 0.375, 0.175, 0.275, 0.375, 0.15, 0.225 V for dfxtp_nand_1 and
  0.175, 0.275, 0.1, 0.4, 0.2, 0.275, 0.375, 0.175, 0.25 V for dfbbp_nand_1, monotonic at every
  corner; stated lowest supply 0.375 and 0.4 V (50 of 50 mismatch samples; 0.8 and 0.6 V
  today, kit dfxtp_1 0.525 V); 10.6 and 11.2 fJ at 0.5 V tt (1.42x kit dfxtp_1, 1.47x kit
  dfrtp_1; 11.2 and 11.9 fJ today); minimum-energy point 4.75 and 4.97 fJ at 0.3 V (7.19 and
  8.01 fJ at 0.375 V today); CLK->Q 3.83 and 4.03 us (2.13 and 2.4 us today).
- **What stops it: the characteriser.** The Liberty run of the redrawn cells failed at three
  cell/corners at or above their new stated supply: dfxtp_nand_1 ss_025C_0v60 and
  dfbbp_nand_1 ss_025C_0v50 `min_pulse_width` (CLK high, Q falling, fastest slew: "no
  pass/fail bracket"), dfbbp_nand_1 ss_025C_0v40 non-sequential setup of SET_B/RESET_B. The
  first was traced: the pulse search's stimulus clocks the opposite value in with a CLK pulse
  as long as the arc's own delay and transition (`char/char.tcl`, `build`, `mpw_high`: S = 2 x
  (delay + transition) of the Q edge searched), but the hvt pfets make Q's rise at ss much
  slower than its fall, so Q stood at 0.30 V (half the supply) when CLK fell, the slave latch
  held it there, and at the measured edge Q never crossed half the supply: no reference delay.
  The search's own deck (the extracted cell at ss 0.6 V, 10.9 fF, its tolerances and time
  step) with the clock-in pulse 10.6 us long instead of 5.6 us: Q rises to the rail (half the
  supply at about 6.8 us after the edge, its fall takes 3.9 us) and falls at the measured edge
  3.8 us after it. The fix sizes the pulse searches' clock-in pulse by the
  slower of the two Q edges (S = 2 x (the larger delay + the larger transition)); tried on the
  three failing cell/corners with the redrawn netlists (`tclsh char/char.tcl CELL NETLIST
  CORNER OUTDIR INDEXFILE` from a copy with the fix), dfxtp_nand_1 at ss_025C_0v60
  characterises (434 transients, 219 s), and dfbbp_nand_1's pulse searches bracket at
  ss_025C_0v50 and ss_025C_0v40, but its non-sequential setup (nonseq_a: RESET_B released x
  before SET_B, Q must stay within 10 % of the supply) fails at every x tried, from 0.8 us to
  1.3 ms, at the fastest slews (SET_B/RESET_B slew indexes 0/0, 0/3, 3/0) at both corners. The
  search's own deck at ss_025C_0v50 (x = 0.82 us) shows why: with SET_B and RESET_B both low,
  Q starts at 0.12 V and has reached only 0.32 V when RESET_B is released 45 us later, so it
  is never within 10 % of the supply to stay there. Q's NAND3 then has two of its three series
  nfets on (b1, and Qb, which RESET_B holds high) against one `pfet_01v8_hvt` 0.42 um (SET_B)
  in deep subthreshold at ss 0.5 V; with RESET_B high Qb falls as Q rises, and SET_B->Q takes
  3.3 us. The next candidates: wider hvt pfets in the output NANDs (h2's 0.64 um, or by role)
  and the nonseq stimulus's settling sized from this state. The fix changes `char/char.tcl`, so it re-characterises every cell at every
  corner (4.7 h CPU). Until both are done the NAND cells keep their devices and their
  non-monotonic corners stay rows of [not-yet-met.md](not-yet-met.md).

Reproduce (one corner; the variants are drawn once under OUTDIR/variants):

```
tclsh study/run.tcl study/cand_energy3.tcl fs build/study/energy3 -extracted -supplies "0.8 0.7 0.6 0.575 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2" hamsff__dfxtp_tg_1 hamsff__dfxtp_c2mos_1 hamsff__dfbbp_tg_1 hamsff__dfbbp_c2mos_1
tclsh study/run.tcl study/cand_nand3.tcl ss_n40C build/study/nand3 -extracted -supplies "0.8 0.7 0.6 0.575 0.55 0.525 0.5 0.475 0.45 0.425 0.4 0.375 0.35" hamsff__dfxtp_nand_1 hamsff__dfbbp_nand_1
tclsh study/report.tcl build/study/energy2 build/study/energy3
```

## How the study was run

- `study/run.tcl CANDFILE CORNER OUTDIR [-leak] [-supplies {...}]`: every candidate of
  `study/cand_*.tcl` (a candidate names model, W and L per role) is written as a variant of
  each of the six schematics (`study/study.tcl`, `study::variant`) and run in the project's
  toggle bench (`bench/toggle.tcl`: Q -> kit inv_1 -> D, four kit inv_1 loads, clock period
  50 x FO4 of kit inv_1 at that VDD and corner from `bench/fo4.tcl`, VDD swept downward inside
  `.control`, `.lib .../combined/sky130.lib.spice <corner>`). The FO4 table is measured once
  per corner and every session of that corner uses it, so every flip-flop sees the same clock
  at a VDD. Kit `sky130_fd_sc_hd__dfxtp_1` and `dfrtp_1` run in the first session of each
  corner. One session per candidate (a session holding all candidates ran many times slower:
  every flip-flop shares the smallest time step).
- Lowest toggling supply: the lowest VDD at which the flip-flop and every higher point of the
  sweep toggle (the bench's own test: Q at its rails before and after each checked edge, a
  change at every edge, Q holding its level until the next edge). `-` in a column: it fails
  at the highest point of that sweep.
- Corners: tt, ss, ff, sf, fs at 27 C; tt, ss at -40 C and 125 C (`study::phase2`, the
  specification's phase 2 corners; `hamsff::corners` lists them too). The kit
  names the skewed sections from its own parameter files: in `sf` the nfet threshold moves
  down and the pfet's up (n fast, p slow), in `fs` the reverse.
- Tolerances: the toggle decks run with the tight set (`.options method=gear reltol=1e-4
  abstol=1e-15 vntol=1e-7 gmin=1e-15`) instead of the bench's loosened one (`reltol=1e-3
  abstol=1e-14 vntol=1e-6`, bench/common.tcl). With the loose set the first screening round
  passed and failed alternately down the sweep (a cell failing at 0.55 V and toggling at
  0.5-0.4 V at tt). The tight set does not make marginal points robust either: the
  pre-study `hamsff__dfxtp_nand_1` at 0.35 V tt toggled in the round-2 session and in a
  hand-cut one-cell deck, but failed alone in `study/tolerance.tcl` with both sets (loose:
  "Q did not change at edge 5", tight: "Q left its level after edge 4"). With the tight
  set the chosen TG and C2MOS cells' sweeps are monotonic at every corner; the NAND cells'
  are not at sf and tt (a pass one or two steps below a failure), and several round-2
  candidates are not. A lowest supply here is good to about one grid step where a cell is
  marginal; the mismatch runs (`reports/mismatch.md`) say more.
  `tclsh study/tolerance.tcl hamsff__dfxtp_nand_1 tt 0.35 build/study/tol` reruns the point.
- Energy per cycle includes the cell's clock driver (kit inv_1) and its feedback inverter, as
  in the bench. Minimum-energy point: the lowest energy over the sweep's toggling points at tt.
- Area estimate (`study::area`): the drawn cell's width plus, per gate column, the length
  beyond 0.15 um (of the longer of the n and p device sharing the column) and a second column
  for a device wider than one row's band (0.65 um n, 1.0 um p), over two rows. Comparative only.

## Layout

The generator takes the devices as parameters (`layout/hamsff_layout.tcl`: a flavour, W and L
per side, for the whole cell or per named role; implant mask hints follow the flavours), and
the library default in `tech/hamsff_tech.tcl` (`device_default`) is the TG/C2MOS pair, so those
four cell scripts name no devices; the NAND cell scripts override the default.

- TG and C2MOS cells: `nfet` (no lvtn band) and `pfethvt` (a full-width hvtp band over each
  pfet row, so abutted cells meet edge to edge); widths and L as before, so the areas are
  unchanged.
- NAND cells: the study's nfet L = 0.50 is drawn at L = 0.40, the longest gate the 0.34 um
  contact/gate column pitch takes (licon.11 to both contact columns) without widening every
  gate column; the study had L = 0.35 and L = 0.50 tied at tt and sf (`n035p20`, `n05p20m`
  above). The pfets are 0.52 / 0.20. The areas are unchanged.
- `hamsff__dfbbp_c2mos_1`: the two glitch-fix devices make CN1 a clocked NAND2 with its own
  RESET_B gate. Beside CI1's old place neither row had a met1 track left for RESET_B, so CN1
  stands at the right end of row A next to CN2's RESET_B column; the cell is 12.88 um wide
  (70.07 um2) instead of 10.12 um.

## The C2MOS set/reset glitch

Cause. In `hamsff__dfbbp_c2mos_1` as it was (kept as the planted fault
`tests/cases/glitch/hamsff__dfbbp_c2mos_1_unfixed.spice`), RESET_B reached the master only
through the clocked keeper CN2 (m1 = NAND(m2, RESET_B), enabled while CLK is high), and the
slave only through CN4 (enabled while CLK is low). While CLK is low the master's input stage
CI1 made m1 = !D, so with RESET_B low and D = 1 the master held m2 = 1. At each rising CLK the
slave's CI3 opened and passed s1 = !m2 = 0, so Q = NAND(s1, SET_B) rose, until CN2, enabled by
the same edge, pulled m1 high and m2, s1 and Q came back: a race between CI3 and CN2 -> I2 ->
CI3. SET_B cannot glitch Q: it forces I2 (m2) and I4 (Q) directly.

Fix. CI1 becomes a clocked NAND2 of D and RESET_B (CN1), as CN2 and CN4 already are, so the
master holds m1 = 1, m2 = 0 in both clock phases while RESET_B is low:

- new `XC1PB xC1 RESET_B VPWR VPB pfet` in parallel with `XC1PI` (between xC1 and VPWR);
- new `XC1NB zC1 RESET_B VGND VNB nfet` in series below `XC1NI`, whose source moves from VGND
  to the new net zC1;
- the clocked devices XC1PC / XC1NC and every other device and net stay.

Two devices (one per band) and one net more; pin order and every other instance name kept.

Simulation (`study/glitch.tcl`): SET_B, RESET_B or both held low from t = 0, CLK toggling
(period 10 ns, edges 100 ps at 1.6/1.8 V; 20 us, 200 ns edges at 0.5 V), D toggling at half
the clock rate a quarter period before each rising edge, Q loading four kit inv_1 inputs;
Q's extremes from the end of the first clock period over 8 periods. "within 10 %": Q below
0.1 VDD when it is held at 0, above 0.9 VDD when held at 1. `..._unfixed` is the planted copy
(pre-study devices), `..._unfixed_newdev` the same topology with the devices chosen here;
`hamsff__dfbbp_c2mos_1` is the fixed cell as committed.

```
sed 's/^\.subckt hamsff__dfbbp_c2mos_1 /.subckt hamsff__dfbbp_c2mos_1_unfixed /' \
    tests/cases/glitch/hamsff__dfbbp_c2mos_1_unfixed.spice > build/study/glitch/unfixed.spice
tclsh study/glitch.tcl build/study/glitch/run2 build/study/glitch/unfixed.spice:hamsff__dfbbp_c2mos_1_unfixed \
    cells/hamsff__dfbbp_c2mos_1/hamsff__dfbbp_c2mos_1.spice:hamsff__dfbbp_c2mos_1 \
    cells/hamsff__dfbbp_tg_1/hamsff__dfbbp_tg_1.spice:hamsff__dfbbp_tg_1 \
    cells/hamsff__dfbbp_nand_1/hamsff__dfbbp_nand_1.spice:hamsff__dfbbp_nand_1
```

| corner | VDD | cell | held | Q max (V) | Q min (V) | within 10 % |
|---|---|---|---|---|---|---|
| tt | 1.8 | hamsff__dfbbp_c2mos_1_unfixed | reset | 0.441 | -0.037 | FAIL |
| tt | 1.8 | hamsff__dfbbp_c2mos_1_unfixed | set | 1.808 | 1.795 | ok |
| tt | 1.8 | hamsff__dfbbp_c2mos_1_unfixed | both | 1.854 | 1.755 | ok |
| tt | 1.8 | hamsff__dfbbp_c2mos_1_unfixed_newdev | reset | 0.456 | -0.047 | FAIL |
| tt | 1.8 | hamsff__dfbbp_c2mos_1_unfixed_newdev | set | 1.809 | 1.793 | ok |
| tt | 1.8 | hamsff__dfbbp_c2mos_1_unfixed_newdev | both | 1.849 | 1.757 | ok |
| tt | 1.8 | hamsff__dfbbp_c2mos_1 | reset | 0.008 | -0.009 | ok |
| tt | 1.8 | hamsff__dfbbp_c2mos_1 | set | 1.809 | 1.793 | ok |
| tt | 1.8 | hamsff__dfbbp_c2mos_1 | both | 1.849 | 1.758 | ok |
| tt | 1.8 | hamsff__dfbbp_tg_1 | reset | 0.008 | -0.012 | ok |
| tt | 1.8 | hamsff__dfbbp_tg_1 | set | 1.843 | 1.779 | ok |
| tt | 1.8 | hamsff__dfbbp_tg_1 | both | 1.805 | 1.795 | ok |
| tt | 1.8 | hamsff__dfbbp_nand_1 | reset | 0.015 | -0.015 | ok |
| tt | 1.8 | hamsff__dfbbp_nand_1 | set | 1.82 | 1.774 | ok |
| tt | 1.8 | hamsff__dfbbp_nand_1 | both | 1.808 | 1.793 | ok |
| ss | 1.6 | hamsff__dfbbp_c2mos_1_unfixed | reset | 0.448 | -0.04 | FAIL |
| ss | 1.6 | hamsff__dfbbp_c2mos_1_unfixed | set | 1.607 | 1.594 | ok |
| ss | 1.6 | hamsff__dfbbp_c2mos_1_unfixed | both | 1.643 | 1.562 | ok |
| ss | 1.6 | hamsff__dfbbp_c2mos_1_unfixed_newdev | reset | 0.525 | -0.047 | FAIL |
| ss | 1.6 | hamsff__dfbbp_c2mos_1_unfixed_newdev | set | 1.607 | 1.592 | ok |
| ss | 1.6 | hamsff__dfbbp_c2mos_1_unfixed_newdev | both | 1.635 | 1.565 | ok |
| ss | 1.6 | hamsff__dfbbp_c2mos_1 | reset | 0.007 | -0.008 | ok |
| ss | 1.6 | hamsff__dfbbp_c2mos_1 | set | 1.607 | 1.592 | ok |
| ss | 1.6 | hamsff__dfbbp_c2mos_1 | both | 1.635 | 1.565 | ok |
| ss | 1.6 | hamsff__dfbbp_tg_1 | reset | 0.006 | -0.01 | ok |
| ss | 1.6 | hamsff__dfbbp_tg_1 | set | 1.631 | 1.582 | ok |
| ss | 1.6 | hamsff__dfbbp_tg_1 | both | 1.604 | 1.595 | ok |
| ss | 1.6 | hamsff__dfbbp_nand_1 | reset | 0.011 | -0.013 | ok |
| ss | 1.6 | hamsff__dfbbp_nand_1 | set | 1.615 | 1.579 | ok |
| ss | 1.6 | hamsff__dfbbp_nand_1 | both | 1.606 | 1.594 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1_unfixed | reset | 0.003 | -0.005 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1_unfixed | set | 0.5 | 0.5 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1_unfixed | both | 0.503 | 0.497 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1_unfixed_newdev | reset | 0.275 | -0.013 | FAIL |
| tt | 0.5 | hamsff__dfbbp_c2mos_1_unfixed_newdev | set | 0.5 | 0.499 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1_unfixed_newdev | both | 0.503 | 0.494 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1 | reset | 0.001 | -0.002 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1 | set | 0.5 | 0.499 | ok |
| tt | 0.5 | hamsff__dfbbp_c2mos_1 | both | 0.503 | 0.495 | ok |
| tt | 0.5 | hamsff__dfbbp_tg_1 | reset | 0.001 | -0.001 | ok |
| tt | 0.5 | hamsff__dfbbp_tg_1 | set | 0.502 | 0.497 | ok |
| tt | 0.5 | hamsff__dfbbp_tg_1 | both | 0.501 | 0.499 | ok |
| tt | 0.5 | hamsff__dfbbp_nand_1 | reset | 0.001 | -0.001 | ok |
| tt | 0.5 | hamsff__dfbbp_nand_1 | set | 0.501 | 0.499 | ok |
| tt | 0.5 | hamsff__dfbbp_nand_1 | both | 0.501 | 0.499 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1_unfixed | reset | 0.002 | -0.005 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1_unfixed | set | 0.5 | 0.5 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1_unfixed | both | 0.502 | 0.499 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1_unfixed_newdev | reset | 0.282 | -0.001 | FAIL |
| ss | 0.5 | hamsff__dfbbp_c2mos_1_unfixed_newdev | set | 0.5 | 0.499 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1_unfixed_newdev | both | 0.502 | 0.497 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1 | reset | 0.0 | -0.001 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1 | set | 0.5 | 0.499 | ok |
| ss | 0.5 | hamsff__dfbbp_c2mos_1 | both | 0.502 | 0.497 | ok |
| ss | 0.5 | hamsff__dfbbp_tg_1 | reset | 0.001 | -0.001 | ok |
| ss | 0.5 | hamsff__dfbbp_tg_1 | set | 0.501 | 0.498 | ok |
| ss | 0.5 | hamsff__dfbbp_tg_1 | both | 0.501 | 0.499 | ok |
| ss | 0.5 | hamsff__dfbbp_nand_1 | reset | 0.001 | -0.001 | ok |
| ss | 0.5 | hamsff__dfbbp_nand_1 | set | 0.501 | 0.499 | ok |
| ss | 0.5 | hamsff__dfbbp_nand_1 | both | 0.501 | 0.499 | ok |

The unfixed cell lifts Q to 0.44-0.53 V at 1.6/1.8 V (the extracted cell reached 1.52 V, its
wiring slows CN2 further) and, with the new devices, to 0.28 V at 0.5 V; the fixed cell stays
within 9 mV of its rail at every point, and so do the TG and NAND set/reset cells (which
take RESET_B in their forward gates already).

