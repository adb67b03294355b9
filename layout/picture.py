#!/usr/bin/env python3
# ==============================================================================
# picture.py    Draws doc/layout_ota.png from the drawn ota
# ==============================================================================

import os
import pathlib

import klayout.lay as lay

GDS   = "build/layout/ota.gds"
PNG   = pathlib.Path("doc/layout_ota.png")
WIDTH = 800

# Layers shown, with their fill colours; implants and cuts are left out so
# that strips, wiring and rings stay readable.
SHOWN = [
    ("nwell", "64/20", 0xd0d0a0),
    ("tap",   "65/44", 0x40a040),
    ("diff",  "65/20", 0x30b030),
    ("poly",  "66/20", 0xd03030),
    ("li1",   "67/20", 0x8080ff),
    ("met1",  "68/20", 0x3070c0),
    ("met2",  "69/20", 0xc070c0),
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, False)
    view.clear_layers()
    for name, source, colour in SHOWN:
        layer = lay.LayerProperties()
        layer.source = source
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0 if name == "nwell" else 5
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, height)
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
