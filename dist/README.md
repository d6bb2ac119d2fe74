# hamsff release

Double-height (two sky130_fd_sc_hd rows, 5.44 um) low-voltage master-slave flip-flops for
sky130A, placed beside sky130_fd_sc_hd on the site `@SITE@`. How to bring them into
OpenROAD-flow-scripts, LibreLane or plain OpenROAD: `integration.md` (in this folder).

| folder | what |
|---|---|
| `gds/hamsff.gds` | every cell's layout |
| `lef/hamsff_site.lef` | the site `@SITE@` (read it before, or together with, `lef/hamsff.lef`) |
| `lef/hamsff.lef` | every cell's abstract (MACROs) |
| `lib/hamsff__<corner>.lib` | Liberty, corners @CORNERS@ |
| `verilog/hamsff.v` | functional models (power pins under `USE_POWER_PINS`) |
| `verilog/hamsff__blackbox.v`, `hamsff__blackbox_pp.v` | blackbox stubs, without and with power ports |
| `spice/hamsff.spice` | transistor netlists (CDL for LVS; devices are the kit's `sky130_fd_pr__*`) |
| `tcl/hamsff_pdn.tcl` | source before `pdngen`: keeps pdngen's followpins from shorting the rails of double-height rows |

## Cells

| cell | function | footprint | kit cell of the same function | ports |
|---|---|---|---|---|
@CELLS@

Made by `make dist` in the hamsff repository; `make test` checks that OpenROAD, OpenSTA,
Yosys, Icarus, KLayout and netgen read every file here.
