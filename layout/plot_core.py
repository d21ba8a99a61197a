import os

import klayout.lay as lay

CELLS = ("sense_amp", "sae_driver", "replica_column")
LONG_SIDE = 900   # pixels

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layout_dir = globals().get("layouts") or os.path.join(root, "build", "layout")
doc_dir = os.path.join(root, "doc")
layer_props = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

for name in CELLS:
    path = os.path.join(layout_dir, name + ".gds")
    if not os.path.exists(path):
        raise SystemExit("plot_core: %s is missing; run make layout first" % path)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(path, True)
    if os.path.exists(layer_props):
        view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    if box.width() >= box.height():
        width, height = LONG_SIDE, max(200, int(LONG_SIDE * box.height() / box.width()))
    else:
        width, height = max(200, int(LONG_SIDE * box.width() / box.height())), LONG_SIDE
    out = os.path.join(doc_dir, "layout_%s.png" % name)
    view.save_image(out, width, height)
    print("plot_core: %s" % out)
