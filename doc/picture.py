# Picture of a drawn cell for the design notes:
# klayout -zz -r doc/picture.py -rd gds=FILE.gds -rd out=FILE.png [-rd width=1600]
import os

import pya

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()

# the picture keeps the cell's own aspect, with a small margin
box = view.active_cellview().cell.dbbox()
width = int(globals().get("width", 1600))
height = max(200, int(width * box.height() / box.width() * 1.1))
view.save_image(out, width, height)
print(f"wrote {out} ({width} by {height} pixels)")
