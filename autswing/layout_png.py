"""Small PNG of a drawn cell from its GDS, rendered by KLayout in batch with the kit's layer colours.

Run as: klayout -b -r autswing/layout_png.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
"""

import pya

WIDTH = 640

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).layout().top_cell().bbox()
height = max(120, int(WIDTH * box.height() / max(box.width(), 1)))
view.save_image(png, WIDTH, min(height, 2 * WIDTH))
