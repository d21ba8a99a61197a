import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import fail  # noqa: E402

CELLS = ("sense_amp", "sae_driver", "replica_column")
LONG_SIDE = 900   # pixels
MARGIN = 0.03     # of the long side, around the cell

# ARRAY CORNER
# The lower left of the array in its own frame, in um: three columns with their pass pairs,
# precharge and first rows of cells.
CORNER = db.DBox(-0.4, -0.4, 12.2, 14.0)
CORNER_WIDTH = 720

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layout_dir = globals().get("layouts") or os.path.join(root, "build", "layout")
doc_dir = os.path.join(root, "doc")
layer_props = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")


def open_view(name):
    path = os.path.join(layout_dir, name + ".gds")
    if not os.path.exists(path):
        fail("plot_core: %s is missing; run make layout first" % path)
    if not os.path.exists(layer_props):
        fail("plot_core: the kit's layer colours %s are missing; set KLAYOUT_PATH" % layer_props)
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("drawing-workers", "1"), ("text-lazy-rendering", "false")):
        view.set_config(key, value)
    view.load_layout(path, True)
    view.load_layer_props(layer_props)
    view.max_hier()
    return view


def render(view, box, width, height, out):
    """The box drawn at a fixed size and written without the view's metadata, so that the same
    layout always gives the same bytes."""
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1.0, box)
    pixels.write_png(out)
    print("plot_core: %s" % out)


for name in CELLS:
    view = open_view(name)
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    if box.width() >= box.height():
        width, height = LONG_SIDE, max(200, round(LONG_SIDE * box.height() / box.width()))
    else:
        width, height = max(200, round(LONG_SIDE * box.width() / box.height())), LONG_SIDE
    render(view, box, width, height, os.path.join(doc_dir, "layout_%s.png" % name))

view = open_view("array")
render(view, CORNER, CORNER_WIDTH, round(CORNER_WIDTH * CORNER.height() / CORNER.width()),
       os.path.join(doc_dir, "layout_array_corner.png"))
