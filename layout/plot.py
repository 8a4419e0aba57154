#!/usr/bin/env python3
"""Rhovell core layout picture"""

import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/rhovell_core.gds"
PNG = ROOT / "doc/rhovell_core_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1400

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()

# hide the capacitor plates and the pin and text layers, so the array shows through
hidden = {(36, 0), (67, 0), (126, 0), (129, 0), (125, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype in (2, 25):
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# size the picture to the layout
bbox = view.cellview(0).cell.dbbox()
height = round(WIDTH * bbox.height() / bbox.width())

print(f"writing {PNG.relative_to(ROOT)}")
view.save_image(str(PNG), WIDTH, height)
