#!/usr/bin/env python3
# ==============================================================================
# picture.py    Pictures of the drawn ota and channel macro
# ==============================================================================

import os
import pathlib

import klayout.lay as lay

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

# The macro adds its trunks, bars and capacitors.
UPPER = [
    ("capm",  "89/44", 0xe0a040),
    ("met3",  "70/20", 0x909090),
    ("met4",  "71/20", 0x606060),
]

PICTURES = [
    ("build/layout/ota.gds",     "doc/layout_ota.png",     SHOWN),
    ("build/layout/channel.gds", "doc/layout_channel.png", SHOWN + UPPER),
]


def picture(gds, png, shown):
    png = pathlib.Path(png)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for name, source, colour in shown:
        layer = lay.LayerProperties()
        layer.source = source
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0 if name in ("nwell", "capm") else 5
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


def main():
    for gds, png, shown in PICTURES:
        picture(gds, png, shown)


if __name__ == "__main__":
    main()
