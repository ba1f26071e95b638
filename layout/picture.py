# ==============================================================================
# picture.py     PNG of a drawn cell from its GDS
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown, by GDS layer/datatype: diffusion, poly, li, metal 1 to 4, MIM
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (64, 20), (64, 16), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="picture.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args(argv)

    if not os.path.isfile(arguments.gds):
        print(f"error: no GDS at {arguments.gds}", file=sys.stderr)
        return 1
    if not os.path.isfile(LAYERS):
        print(f"error: no layer properties at {LAYERS}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    view.zoom_box(box)
    height = max(100, round(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
