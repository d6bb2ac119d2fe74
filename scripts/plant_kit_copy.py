# KLayout batch: planted faults for the originality check, flattened copies of kit cells
# with small edits.  Each must be reported as a copy.
# usage: klayout -b -r scripts/plant_kit_copy.py -rd kitcells=A,B -rd row_h=2.72 -rd outdir=DIR
# Writes DIR/planted_<variant>.gds:
#   copy      A flattened, renamed
#   shift5    A moved 5 nm right and 5 nm up
#   met1sq    A plus one 0.14 x 0.14 met1 square where there was no met1
#   li1shift  A with its li1 alone moved 5 nm right
#   polyedge  A with one poly edge grown 5 nm (the right edge of its first poly shape)
#   stacked   A in row A and B mirrored above it in row B: a double-height cell
import os
import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
MET1, LI1, POLY = (68, 20), (67, 20), (66, 20)
kit = pya.Layout()
kit.read(KIT)
names = [n for n in kitcells.split(",") if n]
first, second = names[0], names[-1]
dbu = kit.dbu
h = int(round(float(row_h) / dbu))
five = int(round(0.005 / dbu))   # 5 nm, one manufacturing grid step
os.makedirs(outdir, exist_ok=True)


def flat_copy(name, trans=pya.Trans()):
    """A new layout holding kit cell NAME flattened (placed with TRANS) in a cell 'planted'."""
    out = pya.Layout()
    out.dbu = dbu
    top = out.create_cell("planted")
    holder = out.create_cell("holder")
    holder.copy_tree(kit.cell(name))
    top.insert(pya.CellInstArray(holder.cell_index(), trans))
    top.flatten(True)
    return out, top


def layer(out, spec):
    return out.layer(*spec)


def write(out, variant):
    out.write(os.path.join(outdir, "planted_%s.gds" % variant))


out, top = flat_copy(first)
write(out, "copy")

out, top = flat_copy(first, pya.Trans(five, five))
write(out, "shift5")

out, top = flat_copy(first)
m1 = pya.Region(top.begin_shapes_rec(layer(out, MET1)))
box = top.bbox()
size = int(round(0.14 / dbu))
placed = False
for y in range(box.bottom + h // 3, box.top, size):
    for x in range(box.left + size, box.right - 2 * size, size):
        sq = pya.Box(x, y, x + size, y + size)
        if (m1 & pya.Region(sq.enlarged(size, size))).is_empty():
            top.shapes(layer(out, MET1)).insert(sq)
            placed = True
            break
    if placed:
        break
if not placed:
    raise RuntimeError("no free place for the met1 square in %s" % first)
write(out, "met1sq")

out, top = flat_copy(first)
li = layer(out, LI1)
shifted = pya.Region(top.shapes(li)).moved(five, 0)
top.shapes(li).clear()
top.shapes(li).insert(shifted)
write(out, "li1shift")

out, top = flat_copy(first)
po = layer(out, POLY)
shape = next(iter(top.shapes(po).each()))
b = shape.bbox()
top.shapes(po).insert(pya.Box(b.right, b.bottom, b.right + five, b.top))
write(out, "polyedge")

# row B of a double-height cell: mirrored about y = h, so its VGND rail lies on y = 2h
out, top = flat_copy(first)
other = out.create_cell("holder_b")
other.copy_tree(kit.cell(second))
top.insert(pya.CellInstArray(other.cell_index(), pya.Trans(pya.Trans.M0, 0, 2 * h)))
top.flatten(True)
write(out, "stacked")
