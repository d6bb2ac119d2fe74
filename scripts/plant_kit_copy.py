# KLayout batch: a planted fault for the originality check, a flattened copy of a kit cell.
# usage: klayout -b -r scripts/plant_kit_copy.py -rd kitcell=NAME -rd path=OUT.gds
import os, pya
kit = pya.Layout(); kit.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
src = kit.cell(kitcell)
out = pya.Layout(); out.dbu = kit.dbu
top = out.create_cell("planted_copy")
top.copy_tree(src)
top.flatten(True)
out.write(path)
