import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600


def main(gds, png):
    gds = Path(gds)
    if not gds.is_file():
        sys.exit("no layout at %s (run make layout)" % gds)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        sys.exit("no sky130A layer properties at %s; set PDK_ROOT" % properties)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # The core is long and flat, so the height follows its aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(100, int(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
