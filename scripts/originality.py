# KLayout batch: how much does each cell look like a kit cell?
# usage: klayout -b -r scripts/originality.py -rd gds=A.gds,B.gds,.. -rd row_h=2.72
#        -rd rail_w=0.48 -rd threshold=0.05 -rd report=FILE [-rd reference=REF.gds -rd prefix=P]
# Each cell is cut into rows of the kit's row height (a double-height cell into row A and
# row B; row B is mirrored so that its VGND rail is at the bottom, as a kit cell's).  Each
# row is compared with every sky130_fd_sc_hd cell in four orientations and several
# alignments on the manufacturing grid (the lower-left and upper-right corners of each
# layer's bounding box brought together).  The likeness of a row to a kit cell is
#     sum over diff, poly, li1, met1 of XOR area / sum of union area
# (0: identical; 1: nothing in common), shapes clipped to the row between its rails.  A row whose best
# likeness is below the threshold is a copy of that kit cell.  A kit cell is only compared
# in order of that bound (the XOR is at least the difference of the layer areas) until the
# bound passes both the threshold and the closest likeness found; the five nearest by
# area are always compared.
# Writes per cell "<name> original ..." or "<name> COPY ..." with the best fraction per row.
# reference and prefix (the test's own reference cells) stand in for the kit's GDS and its
# sky130_fd_sc_hd__ cells.
import os
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]   # diff, poly, li1, met1 (drawing)
KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
PREFIX = "sky130_fd_sc_hd__"
if "reference" in globals():
    KIT = reference
    PREFIX = prefix
ROW_H = float(row_h)
THRESHOLD = float(threshold)
NEAREST = 5   # kit cells always compared in full, the nearest by layer areas


def layer_regions(layout, cell):
    regs = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        regs.append(pya.Region(cell.begin_shapes_rec(li)).merged() if li is not None else pya.Region())
    return regs


def clip_row(regs, y0, h, mirror):
    """The shapes of one row [y0, y0+h] between its rails, moved to [0, h]; mirrored about
    the row's middle if asked.  The rail bands are left out: every cell has the same rails,
    and a neighbouring row's shapes reach into them."""
    win = pya.Region(pya.Box(-10**7, y0 + RAIL // 2, 10**7, y0 + h - RAIL // 2))
    out = []
    for r in regs:
        c = (r & win).transformed(pya.Trans(0, -y0))
        if mirror:
            c = c.transformed(pya.Trans(pya.Trans.M0, 0, h))
        out.append(c)
    return out


def oriented(regs, h, orient):
    """R0, MY (mirror x), MX (mirror about the row's middle), R180, kept in the row window."""
    t = {"R0": pya.Trans(), "MY": pya.Trans(pya.Trans.M90, 0, 0),
         "MX": pya.Trans(pya.Trans.M0, 0, h), "R180": pya.Trans(pya.Trans.R180, 0, h)}[orient]
    return [r.transformed(t) for r in regs]


def areas(regs):
    return [r.area() for r in regs]


def lower_bound(a, b):
    d = sum(abs(x - y) for x, y in zip(a, b))
    s = sum(a) + sum(b)
    return 2.0 * d / (s + d) if s else 1.0


def shifts(a, b):
    """Candidate moves of a onto b: layer bbox corners brought together."""
    out = set()
    for ra, rb in zip(a, b):
        if ra.is_empty() or rb.is_empty():
            continue
        ba, bb = ra.bbox(), rb.bbox()
        for xa, xb in ((ba.left, bb.left), (ba.right, bb.right)):
            for ya, yb in ((ba.bottom, bb.bottom), (ba.top, bb.top)):
                out.add((xb - xa, yb - ya))
    return out or {(0, 0)}


def likeness(a, b):
    x = u = 0
    for ra, rb in zip(a, b):
        x += (ra ^ rb).area()
        u += (ra + rb).merged().area()
    return x / u if u else 1.0


kit = pya.Layout()
kit.read(KIT)
dbu = kit.dbu
h = int(round(ROW_H / dbu))
RAIL = int(round(float(rail_w) / dbu))
kit_rows = []
for c in kit.each_cell():
    if not c.name.startswith(PREFIX):
        continue
    regs = clip_row(layer_regions(kit, c), 0, h, False)
    kit_rows.append((c.name, regs, areas(regs)))
if not kit_rows:
    raise RuntimeError("no %s cells in %s: nothing to compare with" % (PREFIX, KIT))

lines = []
for path in [p for p in gds.split(",") if p]:
    lay = pya.Layout()
    lay.read(path)
    if abs(lay.dbu - dbu) > 1e-12:
        raise RuntimeError("%s: dbu %g differs from the kit's %g" % (path, lay.dbu, dbu))
    top = lay.top_cell()
    base = layer_regions(lay, top)
    label = os.path.basename(path).replace(".gds", "")
    height = max((r.bbox().top for r in base if not r.is_empty()), default=0)
    rows = []
    for k in range(max(1, int(round(height / h)))):   # rails overhang the last row
        row = clip_row(base, k * h, h, k % 2 == 1)
        if all(r.is_empty() for r in row):
            continue
        rows.append(("row %s" % "AB"[k] if k < 2 else "row %d" % k, row))
    compared = 0
    results = []
    for rname, row in rows:
        ra = areas(row)
        best = (1.0, "none", "-")
        floor = 1.0   # no kit cell left uncompared can come closer than this
        ranked = sorted(((lower_bound(ra, ka), kname, kregs) for kname, kregs, ka in kit_rows), key=lambda t: t[0])
        for i, (lb, kname, kregs) in enumerate(ranked):
            if lb >= best[0] or (lb >= THRESHOLD and i >= NEAREST):
                floor = lb
                break
            compared += 1
            for o in ("R0", "MY", "MX", "R180"):
                mine = oriented(row, h, o)
                for dx, dy in shifts(mine, kregs):
                    moved = [r.moved(dx, dy) for r in mine]
                    f = likeness(moved, kregs)
                    if f < best[0]:
                        best = (f, kname, "%s shift %.3f %.3f" % (o, dx * dbu, dy * dbu))
        best = best + (min(floor, best[0]),)
        results.append((rname, best))
    copies = [(r, b) for r, b in results if b[0] < THRESHOLD]
    desc = "; ".join("%s closest %s %.3f %% (%s), every other kit cell >= %.3f %%" % (r, b[1], 100 * b[0], b[2], 100 * b[3])
                     for r, b in results)
    verdict = "COPY" if copies else "original"
    lines.append("%s %s %s; threshold %.1f %%; %d kit cells, %d row comparisons past the area bound" % (
        label, verdict, desc, 100 * THRESHOLD, len(kit_rows), compared))

with open(report, "w") as f:
    f.write("\n".join(lines) + "\n")
