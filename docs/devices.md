# Device choice

Every hamsff cell is drawn from two devices, one per diffusion band, set in one place
(`tech/hamsff_tech.tcl`, `device_default`; a cell script may override them per role) and
repeated in each hand-written schematic:

| cell | nfet | pfet | L (um) | W n / p (um) | reason |
|---|---|---|---|---|---|
| hamsff__dfxtp_tg_1 | nfet_01v8_lvt | pfet_01v8 | 0.15 | 0.52 / 0.84 | best n/p balance at 0.5 V (below) |
| hamsff__dfxtp_c2mos_1 | nfet_01v8_lvt | pfet_01v8 | 0.15 | 0.52 / 0.84 | same inverter core; the clocked stacks keep the balance |
| hamsff__dfxtp_nand_1 | nfet_01v8_lvt | pfet_01v8 | 0.15 | 0.52 / 0.84 | same; the series nfets of each NAND2 gain most from lvt |

## Why: the simulation
`tclsh sim/device_choice.tcl build/devices` (run by `make`, table in `reports/devices.md`)
draws an inverter of each candidate pair at the cells' sizes and, at VDD = 0.5 V, measures
the switching point VM, the ratio of on-currents (|Vgs| = |Vds| = VDD) and the supply
leakage with the input low and high, at every corner of the technology table:

| corner | nfet | pfet | VM at 0.5 V (V) | Ion,n / Ion,p | leakage in=0 (pA) | leakage in=1 (pA) |
|---|---|---|---|---|---|---|
| tt | nfet_01v8 | pfet_01v8 | 0.343 | 0.23 | 0.5 | 10.3 |
| tt | nfet_01v8 | pfet_01v8_hvt | 0.224 | 4.87 | 0.5 | 0.5 |
| tt | nfet_01v8_lvt | pfet_01v8 | 0.294 | 1.42 | 0.8 | 10.3 |
| ss | nfet_01v8 | pfet_01v8 | 0.344 | 0.17 | 0.5 | 1.9 |
| ss | nfet_01v8 | pfet_01v8_hvt | 0.214 | 10.10 | 0.5 | 0.5 |
| ss | nfet_01v8_lvt | pfet_01v8 | 0.306 | 0.73 | 0.5 | 1.9 |

What it says:
- With the kit's plain pair (nfet_01v8 / pfet_01v8) the pfet is 4-6x stronger than the
  nfet at 0.5 V, so VM sits at 0.34 V, 0.09 V above mid-supply: low-going outputs and the
  transmission gates' nfets are the weak side, which is the paper's low-voltage failure
  mode (an inverter's output error and lost gain, Figs. 4-7 of 000_e1d820b2d999419c.txt).
- pfet_01v8_hvt (the kit's choice for hd cells at 1.8 V) turns it round: the nfet is 5-10x
  stronger, VM drops to 0.21-0.22 V, and the pull-up current falls by about 20x, which
  slows every rising edge at low VDD.
- nfet_01v8_lvt with pfet_01v8 gives the closest currents (ratio 1.42 at tt, 0.73 at ss)
  and the highest pull-down current, with VM 0.29-0.31 V; its cost is leakage with the
  input low (0.8 pA against 0.5 pA per inverter at tt).
- Leakage with the input high comes from the pfet: pfet_01v8 leaks 10.3 pA (tt) against
  0.5 pA for pfet_01v8_hvt, the price of its drive at 0.5 V; at ss it is 1.9 pA.
- pfet_01v8_lvt is not a candidate: the kit models have no L = 0.15 bin for it.

So the cells use nfet_01v8_lvt and pfet_01v8. The extracted cells pass the functional
check at tt and ss, 1.8 V and 0.5 V with this pair (`make test`).
