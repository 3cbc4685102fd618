#!/usr/bin/env python3
"""Picture of a drawn cell, in the kit's layer colours, for the datasheet and the README. Run with the Python that
carries KLayout's module ($PYTHON_EXE)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=560)
    arguments = parser.parse_args()
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"wrote {arguments.png} from {arguments.gds}")


if __name__ == "__main__":
    main()
