# A placement picture of the routed block: every instance's outline, coloured by kind;
# hamsff cells by topology (from their descriptions) with a bold edge, kit logic grey,
# clock tree blue, fill and tap cells faint.  Rows and the die outline for orientation.
# usage: python3 flow/png.py BLOCK.def OUT.png LEF... -- CELL=TOPOLOGY/FOOTPRINT ...
# (colour by topology, hatching by footprint: plain and set/reset cells apart)
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

args = sys.argv[1:]
sep = args.index("--") if "--" in args else len(args)
def_file, out, lefs = args[0], args[1], args[2:sep]
kinds = dict(a.split("=", 1) for a in args[sep + 1:])
topology = {c: k.split("/")[0] for c, k in kinds.items()}
footprint = {c: (k.split("/") + [""])[1] for c, k in kinds.items()}
HATCHES = ["", "////", "xxxx", "....", "\\\\"]
hatch = {f: HATCHES[i % len(HATCHES)] for i, f in enumerate(sorted(set(footprint.values())))}

sizes = {}
for lef in lefs:
    text = open(lef).read()
    for name, w, h in re.findall(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S):
        sizes[name] = (float(w), float(h))

d = open(def_file).read()
dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
die = [float(v) / dbu for v in re.search(r"DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", d).groups()]
comps = d[d.index("\nCOMPONENTS"):d.index("END COMPONENTS")]
insts = re.findall(r"-\s+\S+\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", comps, re.S)
rows = re.findall(r"\nROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+\d+\s+STEP\s+(\d+)", d)

TOPO_COLOURS = ["#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2"]
topos = sorted(set(topology.values()))
topo_colour = {t: TOPO_COLOURS[i % len(TOPO_COLOURS)] for i, t in enumerate(topos)}

def style(master):
    if master in topology:
        return dict(facecolor=topo_colour[topology[master]], edgecolor="black", linewidth=0.6, zorder=3, hatch=hatch[footprint[master]])
    if re.search(r"__(fill|decap|tapvpwrvgnd)_", master):
        return dict(facecolor="#f2f2f2", edgecolor="#dddddd", linewidth=0.2, zorder=1)
    if re.search(r"__(clkbuf|clkinv|clkdlybuf)", master):
        return dict(facecolor="#1f77b4", edgecolor="#0b3c5d", linewidth=0.3, zorder=2)
    return dict(facecolor="#b0b0b0", edgecolor="#707070", linewidth=0.2, zorder=2)

fig, ax = plt.subplots(figsize=(8, 8), dpi=150)
for site, x, y, n, step in rows:
    ax.plot([int(x) / dbu, (int(x) + int(n) * int(step)) / dbu], [int(y) / dbu] * 2, color="#e0e0e0", linewidth=0.2, zorder=0)
ax.add_patch(Rectangle((die[0], die[1]), die[2] - die[0], die[3] - die[1], fill=False, edgecolor="black", linewidth=0.8))
counts = {}
for master, x, y, orient in insts:
    w, h = sizes.get(master, (0.46, 2.72))
    if orient in ("E", "W", "FE", "FW"):
        w, h = h, w
    ax.add_patch(Rectangle((int(x) / dbu, int(y) / dbu), w, h, **style(master)))
    if master in topology:
        counts[master] = counts.get(master, 0) + 1
plt.rcParams["hatch.linewidth"] = 0.5
handles = [Patch(facecolor=topo_colour[topology[c]], edgecolor="black", hatch=hatch[footprint[c]], label=f"{c} ({counts.get(c, 0)})")
           for c in sorted(kinds, key=lambda c: (topology[c], footprint[c]))]
handles += [Patch(facecolor="#b0b0b0", edgecolor="#707070", label="kit logic"),
            Patch(facecolor="#1f77b4", edgecolor="#0b3c5d", label="kit clock tree"),
            Patch(facecolor="#f2f2f2", edgecolor="#cccccc", label="kit fill / tap")]
ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
ax.set_xlim(die[0], die[2]); ax.set_ylim(die[1], die[3])
ax.set_aspect("equal")
ax.set_xlabel("x (um)"); ax.set_ylabel("y (um)")
ax.set_title("hamsff block: placement (cell outlines)", fontsize=10)
fig.savefig(out, bbox_inches="tight", metadata={"Software": None})
