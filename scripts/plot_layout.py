#!/usr/bin/env python3
"""Image of a drawn block from its GDS, with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=640)
    options = parser.parse_args()
    if not options.gds.is_file():
        sys.exit(f"plot_layout: no layout at {options.gds}")

    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(options.gds))
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = round(options.width * box.height() / box.width())
    view.save_image_with_options(str(options.png), options.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
