# Outline of the kit's one-finger PCells, measured from the drawn cells, for the row tests:
# klayout -zz -r tests/cases/pcell_outline.py -rd sizes='[["nmos", W, L], ...]'
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from sg13g2_primitives import kit  # noqa: E402

layout = kit.new_layout()
for kind, w, l in json.loads(sizes):
    box = kit.pcell(layout, kind, w=kit.um_to_spice(w), l=kit.um_to_spice(l), ng=1).dbbox()
    print(json.dumps([kind, w, l, round(box.width(), 4), round(box.height(), 4)]))
