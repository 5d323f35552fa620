import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# Blocks that the OpenROAD flow lays out, from `python3 flow/run`, rather than a Magic script.
FLOW_GDS = {"fbctl": Path("build/flow/results/sky130hd/fbctl/base/6_final.gds")}


def draw(gds, png, width=640, height=480):
    """A PNG of the top cell of a GDS file, with the kit's layer colours."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(arguments):
    for cell in arguments:
        gds = FLOW_GDS.get(cell, Path("build/layout") / f"{cell}.gds")
        draw(gds, Path("doc/plots") / f"{cell}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
