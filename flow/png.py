# klayout -zz -r flow/png.py -rd gds=BLOCK.gds -rd png=OUT.png -rd lyp=LAYERS.lyp
# A PNG of the routed block (all layers, ORFS sky130hd layer properties).
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-text-font", "0")
view.zoom_fit()
view.save_image(png, 1200, 1200)
