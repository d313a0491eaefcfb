#!/usr/bin/env python3
"""Writes doc/layout_CELL.png for each drawn cell from the GDS that `make layout` leaves in build/layout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ["kaytrim_inswitch", "kaytrim_preamp", "kaytrim_latch", "kaytrim_bias", "kaytrim_trimdac", "kaytrim_core"]

for cell in CELLS:
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"missing {gds}: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    aspect = box.width() / box.height()
    width, height = (800, max(160, round(800 / aspect))) if aspect >= 1 else (max(160, round(700 * aspect)), 700)
    view.save_image(str(ROOT / "doc" / f"layout_{cell}.png"), width, height)
    print(f"doc/layout_{cell}.png {width}x{height}")
