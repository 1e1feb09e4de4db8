# Generates doc/plots/slice_layout.png from build/gds/slice.gds (run: $PYTHON_EXE doc/plots/layout_png.py).
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build/gds/slice.gds")
PNG = os.path.join(ROOT, "doc/plots/slice_layout.png")

# layer, colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0xb0d0b0, 5, "nwell"), ((65, 20), 0x30a030, 0, "diff"), ((65, 44), 0x208080, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"), ((67, 20), 0x9050c0, 9, "li"), ((68, 20), 0x3070e0, 9, "met1"),
    ((69, 20), 0xe0a020, 9, "met2"), ((70, 20), 0x20b0b0, 9, "met3"), ((89, 44), 0x804000, 0, "capm"),
    ((71, 20), 0xc040c0, 9, "met4"), ((86, 20), 0x808080, 1, "rpm"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.clear_layers()
for (l, d), colour, dither, name in STYLE:
    p = lay.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.name = name
    p.fill_color = colour
    p.frame_color = colour
    p.dither_pattern = dither
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
w = int(sys.argv[1]) if len(sys.argv) > 1 else 900
bbox = view.active_cellview().layout().top_cell().dbbox()
h = int(w * bbox.height() / bbox.width())
view.save_image(PNG, w, h)
print(PNG, w, h, os.path.getsize(PNG), "bytes")
