# klayout -b -r flow/gds_prep.py -rd src=IN.gds -rd dst=OUT.gds -rd name=CELL
# Run-time copy of a hamsff cell GDS whose cells are named by their basename
# (Magic may write the full save path as the cell name).
import pya
ly = pya.Layout()
ly.read(src)
for c in ly.each_cell():
    base = c.name.split('/')[-1]
    if base != c.name:
        c.name = base
if not ly.has_cell(name):
    raise SystemExit("gds_prep: no cell %s in %s" % (name, src))
ly.write(dst)
