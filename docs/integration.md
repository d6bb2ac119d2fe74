# Using hamsff in a block

hamsff cells are double-height (two sky130_fd_sc_hd rows, 5.44 um) and sit beside the kit's
hd cells. This page says what to add to an OpenROAD-flow-scripts (ORFS), LibreLane or plain
OpenROAD flow. Paths are relative to the release folder that `make dist` writes
(`build/dist/hamsff/`, called `$HAMSFF` below):

| file | what |
|---|---|
| `lef/hamsff_site.lef` | the site `hamsff_dh` |
| `lef/hamsff.lef` | the cells' abstracts |
| `lib/hamsff__<corner>.lib` | Liberty at every corner |
| `gds/hamsff.gds` | the cells' layout |
| `verilog/hamsff.v`, `verilog/hamsff__blackbox.v`, `verilog/hamsff__blackbox_pp.v` | models and blackbox stubs |
| `spice/hamsff.spice` | transistor netlists, usable as CDL in LVS |
| `tcl/hamsff_pdn.tcl` | the pdngen hook (below) |

## The site

`hamsff_dh` is 0.46 x 5.44 um, `CLASS CORE`, `SYMMETRY X Y`: two hd rows (`unithd`, 0.46 x
2.72). Every cell has VGND (met1) at its bottom and top edges and VPWR across its middle at
2.72 um, so it fits on two hd rows that share a VPWR rail, in either orientation. Rows of the
site are made beside the hd rows by the floorplan: in OpenROAD
`initialize_floorplan ... -site unithd -additional_sites hamsff_dh`. The double rows start at
the core's lower edge and repeat every 5.44 um, so each covers a pair of hd rows whose lower
row is not flipped; a cell lands there in R0 or MX, which is the same electrically since its
rails are symmetric about the middle.

## The pdngen followpins trap

With `hamsff_dh` rows in the block, `pdngen`'s `-followpins` takes each rail's net from the
orientation of the tallest rows. A 5.44 um row that is not flipped gets VGND at its bottom and
VPWR at its top, so every rail between two double rows comes out **VPWR where the hd rows and
the hamsff cells need VGND**: a short between the supplies. `detailed_route` reports 0
violations and `check_placement` is clean; only `check_power_grid` (PSM-0069 on VSS) or a
rail check sees it. ORFS does not run `check_power_grid` by default.

The workaround is `tcl/hamsff_pdn.tcl`: source it just before `pdngen`. It sets aside every
row whose site is taller than the block's shortest row site, and puts them back, unchanged,
as soon as `pdngen` returns (a Tcl trace on `pdngen`), so one `source` is all a flow needs.
The rails then alternate every 2.72 um as the hd rows want, and the hamsff cells' VGND-VPWR-VGND
pins land on rails of their own nets. The project's block flow (`flow/pnr.tcl`) sources this
same file; `tests/check_block.tcl` runs the placement without it and requires the rail check
to find the short.

## OpenROAD-flow-scripts

In the design's `config.mk` (the site is used on the `CORE_UTILIZATION` and
`DIE_AREA`/`CORE_AREA` paths of ORFS's `floorplan.tcl`, not with `FOOTPRINT`):

```make
# the release folder (no comment after a value: make keeps the spaces before it)
export HAMSFF           = /path/to/hamsff
export ADDITIONAL_LEFS  = $(HAMSFF)/lef/hamsff_site.lef $(HAMSFF)/lef/hamsff.lef
export ADDITIONAL_LIBS  = $(HAMSFF)/lib/hamsff__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(HAMSFF)/gds/hamsff.gds
export ADDITIONAL_SITES = hamsff_dh
export PRE_PDN_TCL      = $(HAMSFF)/tcl/hamsff_pdn.tcl
```

`ADDITIONAL_LIBS` takes the Liberty of the corner the flow times at (the kit's sky130hd
platform times at tt_025C_1v80); pick the hamsff corner that matches your supply. For LVS with
netgen, add `$(HAMSFF)/spice/hamsff.spice` to the schematic side beside the kit's netlists.

### Mapping registers onto hamsff cells, one topology

Yosys maps inferred flip-flops with `dfflibmap`, which in ORFS reads one Liberty file
(`DFF_LIB_FILE`). To have every register become a hamsff cell of one topology, give it the
hamsff Liberty and make the other topologies' cells `dont_use`:

```make
export DFF_LIB_FILE   = $(HAMSFF)/lib/hamsff__tt_025C_1v80.lib
# the tg and c2mos cells are not used: registers become nand cells
export DONT_USE_CELLS += hamsff__*_tg_* hamsff__*_c2mos_*
```

ORFS passes `DONT_USE_CELLS` to `dfflibmap` as `-dont_use`. Two other ways give the same: a
Liberty subset holding only the wanted cells as `DFF_LIB_FILE`, or instantiating the cells by
name (the topology then is whatever you write). A register with an asynchronous reset maps
onto a set/reset cell with its unused set input tied inactive.

## LibreLane

In the design's `config.json` (or the same keys in YAML). `EXTRA_SITES` is read by
LibreLane's `scripts/openroad/floorplan.tcl`; the PDN step sources the Tcl file named by
`FP_PDN_CFG` (`read_pdn_cfg` in `scripts/openroad/common/io.tcl`) and then calls `pdngen`,
so a PDN configuration that sources the default one and then the hook is enough:

```json
{
  "EXTRA_LEFS": ["dir::hamsff/lef/hamsff_site.lef", "dir::hamsff/lef/hamsff.lef"],
  "EXTRA_LIBS": ["dir::hamsff/lib/hamsff__tt_025C_1v80.lib"],
  "EXTRA_GDS": ["dir::hamsff/gds/hamsff.gds"],
  "EXTRA_CDLS": ["dir::hamsff/spice/hamsff.spice"],
  "EXTRA_VERILOG_MODELS": ["dir::hamsff/verilog/hamsff__blackbox.v"],
  "EXTRA_SITES": ["hamsff_dh"],
  "FP_PDN_CFG": "dir::pdn_hamsff.tcl"
}
```

with `pdn_hamsff.tcl` beside the config:

```tcl
source $::env(SCRIPTS_DIR)/openroad/common/pdn_cfg.tcl
source [file join $::env(DESIGN_DIR) hamsff tcl hamsff_pdn.tcl]
```

LibreLane reads `EXTRA_LIBS` for timing, not for mapping, so instantiate hamsff cells by name
(`EXTRA_EXCLUDED_CELLS` takes `dont_use` wildcards). These LibreLane lines follow its sources
as read for this guide; the project has not run LibreLane (it is not installed here).

## Plain OpenROAD: the worked example the project runs

The project's block (`make block-report`, `reports/block.md`) is this recipe, run on every
`make` and `make test`:

- `flow/synth.tcl` (Yosys): `read_liberty -lib` the kit and hamsff Liberty; `synth`;
  `dfflibmap -liberty <hamsff lib> -dont_use <cells of the other topologies>`; `abc` on the
  kit library with the kit's flip-flops `-dont_use`. The cells that are `-dont_use` come
  from the cell descriptions (`topology` in `cells/<cell>/<cell>.definition.tcl`), and
  `reports/block.md` lists which cells the inferred registers became.
- `flow/pnr.tcl` (OpenROAD):

```tcl
read_lef $plat/lef/sky130_fd_sc_hd.tlef
read_lef $plat/lef/sky130_fd_sc_hd_merged.lef
read_lef $HAMSFF/lef/hamsff_site.lef          ;# then every hamsff cell LEF
read_liberty ... ; read_verilog ... ; link_design hamsff_block ; read_sdc ...
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 5.44 -site unithd -additional_sites hamsff_dh
source $plat/make_tracks.tcl
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
source $HAMSFF/tcl/hamsff_pdn.tcl             ;# before pdngen: the followpins workaround
source $plat/pdn.tcl
pdngen                                        ;# the hamsff_dh rows come back when it returns
global_placement ... ; detailed_placement ; check_placement ; ...
```

- then KLayout merges the GDS (ORFS's `def2stream.py`), the kit's KLayout deck and Magic check
  DRC, netgen compares the Magic extraction with the routed netlist (kit netlists plus
  `spice/hamsff.spice`'s cells), and OpenSTA times the routed block at every hamsff corner.

`make test` also reads every file of the release with the tools a flow uses
(`tests/check_dist.tcl`): OpenROAD reads the LEFs and each Liberty and finds every cell on
its site; Yosys reads the blackbox Verilog and the Liberty; Icarus compiles the models;
KLayout reads the merged GDS; netgen matches each cell's extracted layout against the CDL.
And it runs this page's OpenROAD-flow-scripts lines as written (`tests/check_orfs.tcl`): the
`make` blocks above, with `HAMSFF` set to the release folder, are the `config.mk` of a block
with every cell, which ORFS places; the check requires every VPWR/VGND pin on a rail of its
own net, `check_power_grid` to pass, and the inferred registers to be nand cells, and the
same run without `PRE_PDN_TCL` must show the short.
