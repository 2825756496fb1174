# ============================================================================
# snapshot.py  -  PNG views of the drawn layouts for doc
# ============================================================================

import os

import pya

CELLS  = ["caps1", "switches1", "cmfb1", "ota1"]
PIXELS = 900

properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for cell in CELLS:
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    width = int(PIXELS * min(1.0, box.width() / box.height()))
    height = int(PIXELS * min(1.0, box.height() / box.width()))
    view.save_image(f"doc/{cell}_layout.png", width, height)
    print(f"snapshot: doc/{cell}_layout.png, {width} x {height} pixels")
