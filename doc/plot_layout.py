"""Picture of the amp_core layout for the datasheet, drawn with KLayout's own layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE doc/plot_layout.py GDS PNG
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        raise SystemExit(f"{gds} does not exist")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"{LAYER_PROPERTIES} does not exist")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
