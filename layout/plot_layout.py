#!/usr/bin/env python3
# PNG of a GDS with the kit's layer colours (run with $PYTHON_EXE)
import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Implants, markers and the MIM plates hide the wiring, so they are left out of the picture.
HIDDEN = {(14, 0), (7, 0), (28, 0), (111, 0), (128, 0), (52, 0), (51, 0), (26, 0), (40, 0), (1, 20), (7, 21),
          (33, 0), (36, 0), (129, 0), (126, 0), (8, 2), (5, 2), (10, 2), (30, 2), (50, 2), (67, 2), (63, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(args.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
