# LEF-against-GDS pin check (klayout -b -r flow/lefgds.py -rd lef=CELL.lef -rd gds=CELL.gds -rd cell=NAME -rd out=REPORT)
# For every li1/met1 RECT of every PIN PORT in the LEF: the rect must be covered by drawn
# li1/met1 in the GDS, and the layout net under it (li1-mcon-met1 connectivity, nets named by
# the GDS labels) must carry the pin's name. Writes one line per rect and "bad N of M".
import pya, re
text = open(lef).read()
m = re.search(r'MACRO\s+(\S+)(.*?)\nEND\s+\S+', text, re.S)
body = m.group(2)
pins = []
for pm in re.finditer(r'\n\s*PIN\s+(\S+)(.*?)\n\s*END\s+\1', body, re.S):
    name, pb = pm.group(1), pm.group(2)
    layer = None
    for line in pb.split('\n'):
        lm = re.match(r'\s*LAYER\s+(\S+)', line)
        if lm: layer = lm.group(1)
        rm = re.match(r'\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)', line)
        if rm and layer in ('li1', 'met1'):
            pins.append((name, layer, [float(v) for v in rm.groups()]))
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
li = l2n.make_layer(ly.layer(67, 20), "li1")
mc = l2n.make_layer(ly.layer(67, 44), "mcon")
m1 = l2n.make_layer(ly.layer(68, 20), "met1")
lil = l2n.make_text_layer(ly.layer(67, 5), "li1_lbl")
m1l = l2n.make_text_layer(ly.layer(68, 5), "met1_lbl")
m1p = l2n.make_text_layer(ly.layer(68, 16), "met1_pin")
l2n.connect(li); l2n.connect(mc); l2n.connect(m1)
l2n.connect(li, mc); l2n.connect(mc, m1)
l2n.connect(li, lil); l2n.connect(m1, m1l); l2n.connect(m1, m1p)
l2n.extract_netlist()
regions = {'li1': li, 'met1': m1}
flat = {'li1': pya.Region(top.begin_shapes_rec(ly.layer(67, 20))).merged(), 'met1': pya.Region(top.begin_shapes_rec(ly.layer(68, 20))).merged()}
dbu = ly.dbu
bad = 0
lines = []
for name, layer, (x0, y0, x1, y1) in pins:
    box = pya.Box(int(round(x0 / dbu)), int(round(y0 / dbu)), int(round(x1 / dbu)), int(round(y1 / dbu)))
    drawn = flat[layer] & pya.Region(box)
    covered = drawn.area() == box.area()
    c = box.center()
    net = l2n.probe_net(regions[layer], pya.DPoint(c.x * dbu, c.y * dbu))
    nname = net.expanded_name() if net else "<none>"
    ok = covered and nname == name
    if not ok: bad += 1
    lines.append("%s %s %s %s (%.3f %.3f %.3f %.3f) covered=%d net=%s" % ("ok " if ok else "BAD", cell, name, layer, x0, y0, x1, y1, covered, nname))
with open(out, "w") as f:
    f.write("\n".join(lines) + "\n")
    f.write("bad %d of %d\n" % (bad, len(pins)))
