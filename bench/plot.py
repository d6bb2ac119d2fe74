"""Plots for reports/topology.md (plotting only; the data come from the Tcl benches).
usage: python3 bench/plot.py REPORTDIR CORNER..."""
import csv, sys, os
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

rep, corners = sys.argv[1], sys.argv[2:]

def style(cell, i):
    if cell.startswith("kit_"):
        return dict(color="0.35", linestyle="--", marker="s" if "dfxtp" in cell else "^", markerfacecolor="none")
    return dict(color="C%d" % i, linestyle="-", marker="o")

for c in corners:
    rows = list(csv.DictReader(open(os.path.join(rep, "topology_%s.csv" % c))))
    cells = []
    for r in rows:
        if r["cell"] not in cells:
            cells.append(r["cell"])
    for what, ylabel, fn in (("tcq", "clock-to-Q (s), mean of rise and fall", "topology_tcq_%s.png"),
                             ("energy", "energy per cycle (J)", "topology_energy_%s.png")):
        fig, ax = plt.subplots(figsize=(7, 4.5))
        for i, cell in enumerate(cells):
            # every swept supply, with a gap (NaN) where the cell does not toggle, so that
            # no line joins toggling points across a failure
            pts = []
            for r in rows:
                if r["cell"] != cell:
                    continue
                y = float("nan")
                if r["toggles"] == "1":
                    if what == "tcq":
                        if r["tcq_rise"] and r["tcq_fall"]:
                            y = (float(r["tcq_rise"]) + float(r["tcq_fall"])) / 2
                    else:
                        y = float(r["energy"])
                pts.append((float(r["vdd"]), y))
            pts.sort()
            if any(p[1] == p[1] for p in pts):
                ax.plot([p[0] for p in pts], [p[1] for p in pts], label=cell, **style(cell, i))
        if what == "tcq":
            per = sorted({(float(r["vdd"]), float(r["period"])) for r in rows})
            ax.plot([p[0] for p in per], [p[1] for p in per], color="0.7", linestyle=":", label="clock period")
        ax.set_yscale("log")
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel(ylabel)
        ax.set_title("%s, corner %s (toggling points only)" % ("Clock-to-Q" if what == "tcq" else "Energy per cycle", c))
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(os.path.join(rep, fn % c), dpi=110)
        plt.close(fig)

rows = list(csv.DictReader(open(os.path.join(rep, "topology_inverter.csv"))))
invc = []
for r in rows:
    if r["corner"] not in invc:
        invc.append(r["corner"])

def series(c, key):
    pts = [(float(r["vdd"]), float(r[key])) for r in rows if r["corner"] == c and r[key] != ""]
    return sorted(pts)

# Fig. 5 style: Vout at Vin=0 (sim, Eq. 5, ideal) and the mirror case, Verr on log scale beside
fig, axs = plt.subplots(1, 2, figsize=(12, 4.5))
for i, c in enumerate(invc):
    col = "C%d" % i
    s = series(c, "verr_sim"); axs[0].plot([p[0] for p in s], [max(p[1], 1e-12) for p in s], color=col, marker="o", label="%s sim Verr = VDD - Vout(Vin=0)" % c)
    e = series(c, "verr_eq5"); axs[0].plot([p[0] for p in e], [max(p[1], 1e-12) for p in e], color=col, linestyle="--", label="%s Eq. (5)" % c)
    s = series(c, "vout_low_sim"); axs[1].plot([p[0] for p in s], [max(p[1], 1e-12) for p in s], color=col, marker="o", label="%s sim Vout(Vin=VDD)" % c)
    e = series(c, "vout_low_eq5"); axs[1].plot([p[0] for p in e], [max(p[1], 1e-12) for p in e], color=col, linestyle="--", label="%s Eq. (5), n/p exchanged" % c)
for ax, t in zip(axs, ("Output error at Vin = 0 (Fig. 5 case)", "Output error at Vin = VDD (mirror case)")):
    ax.set_yscale("log"); ax.set_xlabel("VDD (V)"); ax.set_ylabel("error voltage (V)"); ax.set_title(t)
    ax.grid(True, which="both", alpha=0.3); ax.legend(fontsize=7)
fig.tight_layout(); fig.savefig(os.path.join(rep, "inverter_verr.png"), dpi=110); plt.close(fig)

# Fig. 7 style: largest gain against VDD, log scale
fig, ax = plt.subplots(figsize=(7, 4.5))
for i, c in enumerate(invc):
    s = series(c, "gain_max"); ax.plot([p[0] for p in s], [p[1] for p in s], marker="o", color="C%d" % i, label=c)
ax.axhline(1.0, color="0.5", linestyle=":")
ax.set_yscale("log"); ax.set_xlabel("VDD (V)"); ax.set_ylabel("largest |dVout/dVin|")
ax.set_title("Inverter gain (nfet W=0.52, pfet W=0.84, L=0.15)"); ax.grid(True, which="both", alpha=0.3); ax.legend()
fig.tight_layout(); fig.savefig(os.path.join(rep, "inverter_gain.png"), dpi=110); plt.close(fig)

# Fig. 6 style transfer curves at tt (and the first other corner dashed)
vt = list(csv.DictReader(open(os.path.join(rep, "topology_inverter_vtc.csv"))))
fig, ax = plt.subplots(figsize=(7, 4.5))
vdds = sorted({float(r["vdd"]) for r in vt}, reverse=True)
for j, c in enumerate(invc[:2]):
    for i, v in enumerate(vdds):
        pts = [(float(r["vin"]), float(r["vout"])) for r in vt if r["corner"] == c and float(r["vdd"]) == v]
        ax.plot([p[0] for p in pts], [p[1] for p in pts], color="C%d" % i, linestyle="-" if j == 0 else "--",
                label=("%s %.2f V" % (c, v)))
ax.set_xlabel("Vin (V)"); ax.set_ylabel("Vout (V)"); ax.set_title("Transfer curves (%s solid, %s dashed)" % tuple((invc + [""])[:2]))
ax.grid(True, alpha=0.3); ax.legend(fontsize=6, ncol=2)
fig.tight_layout(); fig.savefig(os.path.join(rep, "inverter_vtc.png"), dpi=110); plt.close(fig)
