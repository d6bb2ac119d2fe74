# KLayout batch: a PNG of a cell's layout with the kit's layer colours and pin names a
# person can read (the labels drawn large in a scalable font, white on the layout).
# usage: klayout -zz -r scripts/cell_png.py -rd gds=CELL.gds -rd png=OUT.png
import os
import pya

LABEL_SIZE_UM = 0.32          # about the met1 track pitch: large, and still inside the cell
HIDDEN = (235, 81, 93, 94, 95, 122)   # boundary, areaid, npc, nsdm, psdm, pwell label: clutter
BODY_LABELS = (64,)           # nwell/pwell labels (VPB, VNB) sit on the rails' labels: not drawn

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView(True)   # editable: the labels are resized in memory
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()

# every label as large text (in the view's copy only; the GDS is not written)
ly = view.cellview(0).layout()
size = int(round(LABEL_SIZE_UM / ly.dbu))
for li in ly.layer_indexes():
    if ly.get_info(li).layer in BODY_LABELS and ly.get_info(li).datatype in (5, 59):
        for cell in ly.each_cell():
            cell.shapes(li).clear()
        continue
    for cell in ly.each_cell():
        for sh in cell.shapes(li).each():
            if sh.is_text():
                t = sh.text
                t.size = size
                t.halign = pya.HAlign.HAlignCenter
                t.valign = pya.VAlign.VAlignCenter
                sh.text = t

view.set_config("text-font", "2")               # a vector font that scales with the text size
view.set_config("apply-text-trans", "true")
view.set_config("text-color", "#ffffff")
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_layer in HIDDEN:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
# the picture has the cell's aspect; lines (and so the letters' strokes) two pixels wide
box = ly.top_cell().dbbox().enlarged(0.3, 0.3)
width = 1400
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image_with_options(png, width, height, 2, 1, 0, box, False)
