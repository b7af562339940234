import os
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 640
TEXT_PURPOSES = {25}  # pin and label text of every metal


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: control_layout.py GDS PNG")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        raise SystemExit(f"control_layout: {gds}: no such GDS")
    properties = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "sg13g2.lyp")
    if not properties.is_file():
        raise SystemExit(f"control_layout: {properties}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_datatype in TEXT_PURPOSES:
            layer.visible = False
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)


if __name__ == "__main__":
    main(sys.argv)
