#!/usr/bin/env python3
# ==============================================================================
# plot.py   Picture of a drawn layout with the kit's colours
# ==============================================================================

import argparse
import os
import pathlib

import klayout.lay as lay

PDK_ROOT         = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH            = 1000    # px
MARGIN           = 0.5     # um around the cell


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS layout as a PNG picture.")
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    # Layout and colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Frame and picture
    box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
