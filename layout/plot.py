# Resonator layout picture

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "resonator.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "resonator_layout.png")
    longest = int(sys.argv[3]) if len(sys.argv) > 3 else 900

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    scale = longest / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.save_image(png, width, height)
    print("wrote %s, %d x %d pixels" % (png, width, height))


if __name__ == "__main__":
    main()
