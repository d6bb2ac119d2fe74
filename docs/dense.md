# Dense cells (issue 10): where the work stands

`layout/hamsff_dense.tcl` draws a cell whose script's options hold `style dense`; the README's
"How a cell is drawn" says how.  Only `hamsff__dfxtp_tg_1` is drawn this way so far: 11 sites,
5.06 x 5.44 = 27.53 um2 (1.37x `sky130_fd_sc_hd__dfxtp_1`, was 35.03 / 1.75x), 0.73
transistors per um2 (was 0.57).  The other five cells still use the column generator.

## The grid (row A; row B mirrors about VPWR)
- columns 0.23 um apart (contact, gate, contact: poly at 0.46 um); a new diffusion island three
  steps after the last contact (0.69 um, diff.3 needs 0.52); `{s}` one more step.
- bands: ndiff from 0.235 up, pdiff down from 2.485 (poly end caps 0.21 from the next row's);
  psdm from 1.435 (licon.9: 0.11 from the polycont at 1.1475); gate pads at 1.1475, pushed
  0.01 um apart when two sit 0.46 um apart (poly.2 between 0.27 um pads).
- li1 grid rows 0.185 apart, symmetric about VPWR (2.72 + 0.185 j); every contact sits half way
  between two rows and its li1 covers both (li.5: 0.09 each way); met1 tracks every second row
  (0.5, 0.87, 1.24, 1.61, 1.98: 0.23 um wide over an mcon, 0.14 apart).
- free li1 for routing between the bands: the row at 1.61 (one row clear of pads and p
  contacts) and under the VPWR rail (rows 2.535 and 2.905 between VPWR contacts).

## What limits the TG cell
- Five diffusion islands (two TG pairs, three inverter pairs): a TG pair ends on different n
  and p nets, so nothing shares its end contacts, and three breaks of 3 steps remain: 16 steps
  per row, 10 sites (25.02 um2, 1.25x) at best with these devices.
- At 10 sites the router closed only with `route_seed 3` (commit c5cfe1a: net order shuffled
  per round, best round kept, a last repair of the few nets in conflict), and that layout's CLK
  pin (two met1 nodes between m3 and D on the 1.24 track) had no access point for the block's
  detailed router (DRT-0073 in `make block-flow`).  No other seed of 1-10 closed that
  arrangement, none of 1-6 did with a rule giving every pin four met1 nodes, and none of 1-12
  closed an arrangement with the two clock inverters swapped between the rows.  Commit 7266597
  went back to 11 sites.
- 1.0x (8 sites) needs fewer islands: the TG's n and p gates on split poly with their own pads
  (no room for two pads in one column between 0.52/0.84 um bands), or smaller devices.

## Next steps
- pins: reserve room on the met1 track beside each pin net's piece (the block router needs a
  via1 with 0.085 um met1 around it), then retry 10 sites from c5cfe1a.
- NAND cells (nfet L = 0.4): a contact-to-gate step of 0.34 um; with one step for the whole cell
  the 17-gate NAND-MSFF needs about 24 steps in one row, no gain; the step should follow each
  gate's L.
- C2MOS cells: a clocked inverter's two clock devices take different phases on n and p; pair
  two clocked inverters of opposite phase as the TG pairs are paired.

Reproduce: `make -s views testbeds && tclsh tests/run_tests.tcl --cell hamsff__dfxtp_tg_1`
(per-cell checks), `tclsh tests/check_dense.tcl hamsff__dfxtp_tg_1` (generator refusals),
`HAMSFF_ROUTE_DEBUG=1000 magic ... scripts/build_cell.tcl hamsff__dfxtp_tg_1` prints the
conflicts per router round.
