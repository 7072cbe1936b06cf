# ============================================================================
# plot.py -- picture of the drawn core for the documents
# ============================================================================
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "apuchop_core.gds")
PNG = os.path.join(ROOT, "doc", "core_layout.png")
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH, HEIGHT = 1000, 600

# Layers shown; the rest (implants, oxide, pins, texts) only clutter a picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (19, 0), (29, 0)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot.py: {GDS} is missing, run make layout first")
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"plot.py: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
