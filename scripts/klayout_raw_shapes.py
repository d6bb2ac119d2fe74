# KLayout module (run before the kit deck, scripts/klayout_drc.sh): a GDS with shapes added
# that Magic cannot write, such as a cut below its contact size.
# variables: source=GDS (as Magic wrote it), shapes=FILE (lines "raw CELL LAYER DATATYPE
# X1 Y1 X2 Y2", um, in CELL's frame; other lines are ignored), input=GDS (written here: the
# deck reads it).
import pya

ly = pya.Layout()
ly.read(source)
added = 0
with open(shapes) as f:
    for line in f:
        w = line.split()
        if len(w) != 8 or w[0] != "raw":
            continue
        cell = ly.cell(w[1])
        if cell is None:
            raise RuntimeError("klayout_raw_shapes: no cell %s in %s" % (w[1], source))
        box = pya.DBox(*[float(v) for v in w[4:8]])
        cell.shapes(ly.layer(int(w[2]), int(w[3]))).insert(box)
        added += 1
ly.write(input)
print("klayout_raw_shapes: %d shapes added, %s written" % (added, input))
