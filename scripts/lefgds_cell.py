# KLayout batch: a cell's LEF against its GDS, on every layer.
# usage: klayout -b -r scripts/lefgds_cell.py -rd jobs="TAG=LEF@GDS;..." -rd ports=P1,P2,..
#        -rd kinds=P1:DIRECTION:USE,.. -rd site=SITE -rd symmetry="X Y"
#        -rd site_w=0.46 -rd cell_h=5.44 -rd report=FILE
# Per job (one cell), six named results:
#   RESULT TAG pins  every LEF PIN RECT lies on drawn shapes of its layer, and on routing
#                    layers every drawn shape it overlaps or touches is on the net that
#                    carries the pin's name (labels); the LEF pins are the cell's ports
#                    (ports=, from the cell description)
#   RESULT TAG cover every drawn shape of every routing layer (li1, met1..met5) is covered
#                    by the PIN and OBS rects of that layer
#   RESULT TAG size  the LEF SIZE equals the cell boundary (prBoundary) in the GDS
#   RESULT TAG site  the SIZE is a whole number of sites wide and one cell high
#   RESULT TAG macro CLASS CORE, SITE the library's own (site=), SYMMETRY the library's (symmetry=)
#   RESULT TAG kinds every pin's DIRECTION and USE as the cell description gives them (kinds=)
# each "ok" or "bad", with the offending rects or figures.
import re
import pya

ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]
DRAWN = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20),
         "met4": (71, 20), "met5": (72, 20), "nwell": (64, 20), "pwell": (64, 44)}
PWELL_ALSO = (122, 16)   # Magic writes the pwell of a cell as pwell pin geometry
VIAS = {("li1", "met1"): (67, 44), ("met1", "met2"): (68, 44), ("met2", "met3"): (69, 44),
        ("met3", "met4"): (70, 44), ("met4", "met5"): (71, 44)}
LABELS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
          "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)]}
BOUNDARY = (235, 4)


def parse_lef(path):
    text = open(path).read()
    m = re.search(r"MACRO\s+(\S+)(.*?)\nEND\s+\1", text, re.S)
    name, body = m.group(1), m.group(2)
    size = re.search(r"\n\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)", body)
    pins, obs = [], []

    def rects(block, sink, pin):
        layer = None
        for line in block.split("\n"):
            lm = re.match(r"\s*LAYER\s+(\S+)", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", line)
            if rm:
                sink.append((pin, layer, [float(v) for v in rm.groups()]))

    kinds = {}
    for pm in re.finditer(r"\n\s*PIN\s+(\S+)(.*?)\n\s*END\s+\1\b", body, re.S):
        rects(pm.group(2), pins, pm.group(1))
        d = re.search(r"\n\s*DIRECTION\s+(\S+)\s*;", pm.group(2))
        u = re.search(r"\n\s*USE\s+(\S+)\s*;", pm.group(2))
        kinds[pm.group(1)] = (d.group(1) if d else "none", u.group(1) if u else "none")
    for om in re.finditer(r"\n\s*OBS\b(.*?)\n\s*END\b", body, re.S):
        rects(om.group(1), obs, None)
    pin_names = [pm.group(1) for pm in re.finditer(r"\n\s*PIN\s+(\S+)", body)]
    # the macro's own statements (before its first PIN)
    head = body.split("\n  PIN ")[0] if "\n  PIN " in body else body
    macro = {}
    for key in ("CLASS", "SITE", "SYMMETRY"):
        km = re.search(r"\n\s*%s\s+([^;\n]*?)\s*;" % key, head)
        macro[key] = " ".join(km.group(1).split()) if km else "none"
    return name, (float(size.group(1)), float(size.group(2))) if size else None, pins, obs, pin_names, macro, kinds


def um_box(r, dbu):
    return pya.Box(*[int(round(v / dbu)) for v in r])


def check(tag, lef, gds, ports, kinds_want, site_name, symmetry, site_w, cell_h):
    out = []
    name, size, pins, obs, pin_names, macro, kinds = parse_lef(lef)
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(name)
    if top is None:
        return ["RESULT %s pins bad no cell %s in %s" % (tag, name, gds)] + \
               ["RESULT %s %s bad no cell" % (tag, k) for k in ("cover", "size", "site", "macro", "kinds")]
    dbu = ly.dbu

    def region(spec):
        li = ly.find_layer(*spec)
        return pya.Region(top.begin_shapes_rec(li)).merged() if li is not None else pya.Region()

    drawn = {k: region(v) for k, v in DRAWN.items()}
    drawn["pwell"] = (drawn["pwell"] + region(PWELL_ALSO)).merged()

    # connectivity of the routing layers, nets named by the GDS labels
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    conn = {}
    for k in ROUTING:
        conn[k] = l2n.make_layer(ly.layer(*DRAWN[k]), k)
        l2n.connect(conn[k])
        for i, spec in enumerate(LABELS[k]):
            t = l2n.make_text_layer(ly.layer(*spec), "%s_lbl%d" % (k, i))
            l2n.connect(conn[k], t)
    for (a, b), spec in VIAS.items():
        v = l2n.make_layer(ly.layer(*spec), "via_%s_%s" % (a, b))
        l2n.connect(v)
        l2n.connect(conn[a], v)
        l2n.connect(v, conn[b])
    l2n.extract_netlist()

    # the drawn shapes of each net, per routing layer: a pin rect may touch its own net only
    net_shapes = {k: [] for k in ROUTING}
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            for k in ROUTING:
                r = l2n.shapes_of_net(net, conn[k], True)
                if not r.is_empty():
                    net_shapes[k].append((net.expanded_name(), r))

    # 1. pins on drawn shapes of their own net; LEF pins are the cell's ports
    bad = []
    for pin, layer, r in pins:
        box = um_box(r, dbu)
        if layer not in drawn:
            bad.append("%s %s %s: layer not drawn in GDS" % (pin, layer, r))
            continue
        if not (pya.Region(box) - drawn[layer]).is_empty():
            bad.append("%s %s %s: not on drawn %s" % (pin, layer, r, layer))
        if layer in conn:
            # overlapping or touching (an edge or a corner in common)
            probe = pya.Region(box.enlarged(1, 1))
            nets = sorted({n for n, reg in net_shapes[layer] if not (reg & probe).is_empty()})
            others = [n for n in nets if n != pin]
            if others:
                bad.append("%s %s %s: touches net %s" % (pin, layer, r, ",".join(others)))
            elif not nets:
                bad.append("%s %s %s: on no drawn net" % (pin, layer, r))
    missing = [p for p in ports if p not in pin_names]
    extra = [p for p in pin_names if p not in ports]
    if missing or extra:
        bad.append("LEF pins missing %s, extra %s" % (missing or "none", extra or "none"))
    out.append("RESULT %s pins %s %d rects on %s; %s" % (
        tag, "bad" if bad else "ok", len(pins), ",".join(sorted({l for _, l, _ in pins})),
        "; ".join(bad[:6]) if bad else "all on drawn shapes of their own net"))

    # 2. every drawn routing shape covered by PIN or OBS
    holes = []
    for k in ROUTING:
        lef_r = pya.Region()
        for _, layer, r in pins + obs:
            if layer == k:
                lef_r.insert(um_box(r, dbu))
        left = drawn[k] - lef_r
        if not left.is_empty():
            b = left.bbox()
            holes.append("%s %.4f um2 uncovered (within %.3f %.3f %.3f %.3f)" % (
                k, left.area() * dbu * dbu, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    nobs = len(obs)
    out.append("RESULT %s cover %s %d OBS rects; %s" % (
        tag, "bad" if holes else "ok", nobs, "; ".join(holes) if holes else
        "every drawn %s shape under a PIN or OBS rect" % "/".join(k for k in ROUTING if not drawn[k].is_empty())))

    # 5. the macro's class, site and symmetry; 6. every pin's direction and use
    wrong = ["%s %s, not %s" % (k, macro[k], want) for k, want in
             (("CLASS", "CORE"), ("SITE", site_name), ("SYMMETRY", symmetry)) if macro[k] != want]
    out.append("RESULT %s macro %s %s" % (tag, "bad" if wrong else "ok", "; ".join(wrong) if wrong else
               "CLASS CORE, SITE %s, SYMMETRY %s" % (site_name, symmetry)))
    wrong = []
    for p, (d, u) in kinds_want.items():
        if p in kinds and kinds[p] != (d, u):
            wrong.append("%s DIRECTION %s USE %s, not %s %s" % (p, kinds[p][0], kinds[p][1], d, u))
    out.append("RESULT %s kinds %s %s" % (tag, "bad" if wrong else "ok", "; ".join(wrong) if wrong else
               "%d pins with the direction and use the cell description gives" % len(kinds_want)))

    # 3. SIZE equals the boundary; 4. SIZE is whole sites by one cell height
    bnd = region(BOUNDARY).bbox()
    bw, bh = bnd.width() * dbu, bnd.height() * dbu
    if size is None:
        out.append("RESULT %s size bad no SIZE in LEF" % tag)
        out.append("RESULT %s site bad no SIZE in LEF" % tag)
        return out
    w, h = size
    same = bnd.left == 0 and bnd.bottom == 0 and round(w / dbu) == bnd.width() and round(h / dbu) == bnd.height()
    out.append("RESULT %s size %s LEF SIZE %.3f x %.3f, GDS boundary %.3f x %.3f at (%.3f, %.3f)" % (
        tag, "ok" if same else "bad", w, h, bw, bh, bnd.left * dbu, bnd.bottom * dbu))
    sites = w / site_w
    whole = abs(sites - round(sites)) < 1e-6 and round(sites) > 0
    tall = abs(h - cell_h) < 1e-6
    out.append("RESULT %s site %s width %.3f = %.4f sites of %.3f (%s), height %.3f (cell height %.3f)" % (
        tag, "ok" if whole and tall else "bad", w, sites, site_w, "whole" if whole else "NOT whole", h, cell_h))
    return out


lines = []
plist = [p for p in ports.split(",") if p]
kind_want = {}
for k in [k for k in kinds.split(",") if k]:
    p, d, u = k.split(":")
    kind_want[p] = (d, u)
for job in [j for j in jobs.split(";") if j]:
    tag, files = job.split("=", 1)
    lef, gds = files.split("@", 1)
    try:
        lines += check(tag, lef, gds, plist, kind_want, site, symmetry, float(site_w), float(cell_h))
    except Exception as e:
        lines.append("RESULT %s pins bad script error %s" % (tag, e))
with open(report, "w") as f:
    f.write("\n".join(lines) + "\n")
