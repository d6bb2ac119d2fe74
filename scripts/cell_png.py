# KLayout batch: a PNG of a cell's layout with the kit's layer colours.
# usage: klayout -zz -r scripts/cell_png.py -rd gds=CELL.gds -rd png=OUT.png
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# hide marker/label-only layers that clutter the picture
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_layer in (235, 81, 93, 94, 95, 122):   # boundary, areaid, npc, nsdm, psdm, pwell label
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.save_image(png, 900, 800)
