"""Picture of a drawn cell in the kit's layer colours, for doc/plots."""
import sys

import klayout.lay as lay

if len(sys.argv) != 5:
    raise SystemExit("usage: layout_plot.py CELL.gds LAYERS.lyp OUT.png WIDTH")
gds, layers, out, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(out, width, height)
