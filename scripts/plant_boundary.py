# KLayout batch: a planted fault for the LEF-vs-GDS site check, a copy of a cell's GDS
# whose boundary (prBoundary 235/4) is set to another width.
# usage: klayout -b -r scripts/plant_boundary.py -rd src=IN.gds -rd dst=OUT.gds -rd cell=NAME -rd width=UM
import pya
ly = pya.Layout()
ly.read(src)
c = ly.cell(cell)
li = ly.layer(235, 4)
b = pya.Region(c.shapes(li)).bbox()
if b.empty():
    raise RuntimeError("no boundary in %s" % src)
c.shapes(li).clear()
c.shapes(li).insert(pya.Box(b.left, b.bottom, b.left + int(round(float(width) / ly.dbu)), b.top))
ly.write(dst)
