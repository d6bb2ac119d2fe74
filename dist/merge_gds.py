# klayout -b -r dist/merge_gds.py -rd gds=A.gds,B.gds,... -rd out=OUT.gds
# One GDS holding every hamsff cell.  Cells are renamed to their basename (Magic may write a
# save path as the name); two inputs that bring a cell of the same name are an error.
import pya

target = pya.Layout()
target.dbu = 0.001
seen = {}
for path in gds.split(","):
    src = pya.Layout()
    src.read(path)
    for c in src.each_cell():
        base = c.name.split("/")[-1]
        if base != c.name:
            c.name = base
        if base in seen:
            raise SystemExit("merge_gds: cell %s in both %s and %s" % (base, seen[base], path))
        seen[base] = path
    if abs(src.dbu - target.dbu) > 1e-9:
        raise SystemExit("merge_gds: %s has dbu %g, not %g" % (path, src.dbu, target.dbu))
    for top in src.top_cells():
        new = target.create_cell(top.name)
        new.copy_tree(top)
opts = pya.SaveLayoutOptions()
opts.gds2_write_timestamps = False   # the same cells give the same bytes
target.write(out, opts)
