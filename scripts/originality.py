# KLayout batch (klayout -b -r scripts/originality.py -rd gds=A.gds,B.gds -rd report=FILE):
# XOR of diffusion, poly, li1 and met1 between each hamsff cell and every kit
# sky130_fd_sc_hd cell of the same width or narrower, in all four mirror/rotate
# orientations.  A cell whose four layers all XOR to nothing is a copy.
# Writes one line per hamsff cell: "<cell> original" or "<cell> EQUALS <kit cell> <orient>".
import os
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]   # diff, poly, li1, met1 (drawing)
KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
ORIENTS = {"R0": pya.Trans.R0, "MX": pya.Trans.M0, "MY": pya.Trans.M90, "R180": pya.Trans.R180}


def shapes(layout, cell):
    """The four layers of a cell, flattened, merged, moved so their bbox starts at 0,0."""
    regs = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        regs.append(r.merged())
    return regs


def normalise(regs, trans):
    out = [r.transformed(pya.Trans(trans)) for r in regs]
    box = pya.Box()
    for r in out:
        box += r.bbox()
    shift = pya.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in out], box


def equal(a, b):
    return all((ra ^ rb).is_empty() for ra, rb in zip(a, b))


kit = pya.Layout()
kit.read(KIT)
kit_cells = []
for c in kit.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    regs, box = normalise(shapes(kit, c), ORIENTS["R0"])
    kit_cells.append((c.name, box.width(), regs))

lines = []
for name in [c for c in gds.split(",") if c]:
    lay = pya.Layout()
    lay.read(name)
    top = lay.top_cell()
    base = shapes(lay, top)
    _, own_box = normalise(base, ORIENTS["R0"])
    hit = None
    for oname, o in ORIENTS.items():
        mine, box = normalise(base, o)
        for kname, kwidth, kregs in kit_cells:
            if kwidth <= box.width() and equal(mine, kregs):
                hit = (kname, oname)
                break
        if hit:
            break
    label = os.path.basename(name).replace(".gds", "")
    lines.append(f"{label} EQUALS {hit[0]} {hit[1]}" if hit else f"{label} original ({len(kit_cells)} kit cells compared)")

with open(report, "w") as f:
    f.write("\n".join(lines) + "\n")
