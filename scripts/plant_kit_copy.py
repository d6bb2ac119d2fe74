# KLayout batch: planted faults for the originality check, flattened copies of kit cells
# with small edits, and variants on either side of the copy threshold.
# usage: klayout -b -r scripts/plant_kit_copy.py -rd kitcells=A,B -rd row_h=2.72 -rd outdir=DIR
#        [-rd threshold=0.05 -rd rail_w=0.48 -rd own=CELL.gds]
# Writes DIR/planted_<variant>.gds, each of which must be reported as a copy:
#   copy      A flattened, renamed
#   shift5    A moved 5 nm right and 5 nm up
#   met1sq    A plus one 0.14 x 0.14 met1 square where there was no met1
#   li1shift  A with its li1 alone moved 5 nm right
#   polyedge  A with one poly edge grown 5 nm (the right edge of its first poly shape)
#   stacked   A in row A and B mirrored above it in row B: a double-height cell
# With threshold, rail_w and own (a hamsff cell's GDS) also, at the threshold (not planted_*):
#   limit_kit.gds  A altered step by step up to the last step whose likeness to A is under the
#                  threshold: a copy
#   limit_dh.gds   a double-height cell: row A the hamsff cell's own row A, row B limit_kit
#                  mirrored: a copy by its row B
# and, against a reference of the project's own (own_reference.gds: the hamsff cell's row A as
# cell hamsff_ref__row_a), own_under.gds and own_over.gds: that row altered the same way, the
# last step under the threshold (a copy) and the first at or above it (an original).
# A step erases one more 5 nm wide slice of diff, poly, li1 and met1 in a band that grows
# rightwards from the row's middle (inside the row's window between its rails, so that the
# layers' bounding boxes, and with them the alignments scripts/originality.py tries, stay):
# with the row in place its likeness (XOR over union, as scripts/originality.py measures it)
# is the erased area over the row's area.  DIR/limits.txt: per variant its steps, likeness
# and the likeness one step further.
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


# ---- at the threshold -------------------------------------------------------------------
if "threshold" in globals() and "own" in globals():
    THRESHOLD = float(threshold)
    RAIL = int(round(float(rail_w) / dbu))
    COMPARED = [(65, 20), (66, 20), (67, 20), (68, 20)]   # diff, poly, li1, met1 (originality.py)
    limits = []

    def window_regions(layout, cell):
        """The compared layers of CELL inside row A's window between its rails."""
        win = pya.Region(pya.Box(-10**7, RAIL // 2, 10**7, h - RAIL // 2))
        return [pya.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged() & win for spec in COMPARED]

    def band(cell, k):
        """The band erased after K steps: from the middle of CELL's row A, K grid steps wide."""
        x0 = cell.bbox().center().x
        return pya.Box(x0, RAIL // 2, x0 + k * five, h - RAIL // 2)

    def steps_to(layout, cell, below):
        """Steps and likeness of the last step below the threshold (BELOW) or the first at or
        above it, with the likeness one step further."""
        regs = window_regions(layout, cell)
        union = sum(r.area() for r in regs)
        like = lambda k: sum((r & pya.Region(band(cell, k))).area() for r in regs) / union
        k = 0
        while like(k + 1) < THRESHOLD:
            k += 1
            if k * five > cell.bbox().width() // 2:
                raise RuntimeError("the band reached the cell's edge below the threshold")
        if not below:
            k += 1
        return k, like(k), like(k + 1)

    def erase_band(layout, cell, k):
        box = pya.Region(band(cell, k))
        for spec in COMPARED:
            li = layout.layer(*spec)
            kept = pya.Region(cell.shapes(li)) - box
            cell.shapes(li).clear()
            cell.shapes(li).insert(kept)

    def record(variant, k, a, b):
        limits.append("%s steps %d likeness %.5f next %.5f" % (variant, k, a, b))

    # A at the threshold, and in row B of a hamsff cell whose row A stays its own
    out, top = flat_copy(first)
    k, a, b = steps_to(out, top, True)
    erase_band(out, top, k)
    out.write(os.path.join(outdir, "limit_kit.gds"))
    record("limit_kit", k, a, b)

    own_layout = pya.Layout()
    own_layout.read(own)
    own_top = own_layout.top_cell()
    if abs(own_layout.dbu - dbu) > 1e-12:
        raise RuntimeError("%s: dbu %g differs from the kit's %g" % (own, own_layout.dbu, dbu))
    row_a = pya.Region(pya.Box(-10**7, -10**7, 10**7, h))

    def own_row_a(target_layout, target_cell):
        """The hamsff cell's shapes below the row boundary (y < row_h), every layer."""
        for li in own_layout.layer_indexes():
            info = own_layout.get_info(li)
            kept = pya.Region(own_top.begin_shapes_rec(li)) & row_a
            if not kept.is_empty():
                target_cell.shapes(target_layout.layer(info)).insert(kept)

    dh = pya.Layout()
    dh.dbu = dbu
    dh_top = dh.create_cell("planted")
    own_row_a(dh, dh_top)
    kit_row = dh.create_cell("holder_b")
    kit_row.copy_tree(top)
    dh_top.insert(pya.CellInstArray(kit_row.cell_index(), pya.Trans(pya.Trans.M0, 0, 2 * h)))
    dh_top.flatten(True)
    dh.write(os.path.join(outdir, "limit_dh.gds"))
    record("limit_dh", k, a, b)

    # the project's own row as the reference, and that row on either side of the threshold
    ref = pya.Layout()
    ref.dbu = dbu
    own_row_a(ref, ref.create_cell("hamsff_ref__row_a"))
    ref.write(os.path.join(outdir, "own_reference.gds"))
    for variant, below in (("own_under", True), ("own_over", False)):
        lay = pya.Layout()
        lay.dbu = dbu
        cell = lay.create_cell(variant)
        own_row_a(lay, cell)
        k, a, b = steps_to(lay, cell, below)
        erase_band(lay, cell, k)
        lay.write(os.path.join(outdir, variant + ".gds"))
        record(variant, k, a, b)

    with open(os.path.join(outdir, "limits.txt"), "w") as f:
        f.write("\n".join(limits) + "\n")
