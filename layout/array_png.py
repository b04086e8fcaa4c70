#!/usr/bin/env python3
"""Render the drawn array to a small PNG for the notes and the datasheet.

Run with a Python that has the klayout module ($PYTHON_EXE on this machine), from the root:
    $PYTHON_EXE layout/array_png.py build/layout/jewdac_array.gds doc/img/jewdac_array.png
Colours and stipples are the kit's (sky130A.lyp). The image names the run that made it.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 900, 960


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    print(f"wrote {png} ({WIDTH} x {HEIGHT} px): jewdac_array {box.width():.1f} x {box.height():.1f} um,"
          " from `make layout`")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: array_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
