#!/usr/bin/env python3
# ==============================================================================
# channel.py    Placement and wiring of the channel macro
# ==============================================================================
"""The four OTAs sit in two columns with a channel of met3 trunks on each
side and one between them. The left column is mirrored, so every OTA output
faces the middle channel, which carries BP and LP. The integrating capacitors
sit above the columns, mirrored about the middle channel, and the bias bank
and buffer below them. Cell pins reach their trunk on met2, and trunks of one
net in different channels are joined by met4 bars in the gaps between rows.
Ports leave at the bottom edge on met3."""

import sys
from typing import NamedTuple

import klayout.db as db

from layout import core
from layout.core import OUT, Canvas, cells, snap

# ------------------------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------------------------

TRUNK       = 0.40      # met3 trunk and met4 bar width
TRUNK_PITCH = 1.00
BAR_PITCH   = 1.00
PAD         = 0.20      # metal past a via2 or via3 centre along its wire
MARGIN      = 2.50      # cell edge to the nearest trunk, clear of capm.11
ROW_GAP     = 3.00      # between rows without bars
FOOT        = 4.00      # trunks past the lowest cell, to the port labels

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
# Rows from the bottom: each entry is an instance, its cell, its column and
# whether it is mirrored. Pins of each instance map to channel nets.

ROWS = [
    [("xbias", "bias", 0, True), ("xbuffer", "buffer", 1, True)],
    [("xlp", "ota_f0", 0, True), ("xfb", "ota_f0", 1, False)],
    [("xin", "ota", 0, True), ("xq", "ota", 1, False)],
    [("xc2", "intcap", 0, False), ("xc1", "intcap", 1, True)],
]

NETS = {
    "xbias":   {"iref": "iref", "trim0": "trim0", "trim1": "trim1", "trim2": "trim2",
                "trim3": "trim3", "trim4": "trim4", "vdd": "vdd", "vss": "vss"},
    "xbuffer": {"in": "bp", "out": "out", "vbp": "iref", "vdd": "vdd", "vss": "vss"},
    "xlp":     {"inp": "bp", "inn": "vcm", "out": "lp", "vbp": "iref", "vdd": "vdd", "vss": "vss"},
    "xfb":     {"inp": "vcm", "inn": "lp", "out": "bp", "vbp": "iref", "vdd": "vdd", "vss": "vss"},
    "xin":     {"inp": "in", "inn": "vcm", "out": "bp", "vbp": "iref", "vdd": "vdd", "vss": "vss"},
    "xq":      {"inp": "vcm", "inn": "bp", "out": "bp", "vbp": "iref", "vdd": "vdd", "vss": "vss"},
    "xc1":     {"top": "bp", "vss": "vss"},
    "xc2":     {"top": "lp", "vss": "vss"},
}

# Trunks of each channel, left to right. IN and OUT take the outer edges,
# and BP and LP the middle channel, so the high-impedance nodes run short
# and away from the ports.
CHANNELS = [
    ["in", "trim4", "trim3", "trim2", "trim1", "trim0", "vss", "vcm", "iref", "bp"],
    ["lp", "bp", "iref", "vdd", "vss"],
    ["bp", "lp", "vcm", "iref", "vss", "vdd", "out"],
]

# Bars in the gap above each row, bottom first, joining a net's trunks.
BARS = {
    0: ["vss", "vdd"],
    1: ["bp", "lp", "vcm", "iref"],
}

PORTS = ["in", "vcm", "iref", "trim0", "trim1", "trim2", "trim3", "trim4", "out", "vdd", "vss"]
PROBES = ["bp", "lp"]


class Pin(NamedTuple):
    net:     str
    x:       float
    y:       float
    channel: int        # the channel that the pin faces


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def channel_width(nets):
    return 2 * MARGIN + (len(nets) - 1) * TRUNK_PITCH


def gap_height(row):
    bars = BARS.get(row, [])
    return max(ROW_GAP, 2 * MARGIN + (len(bars) - 1) * BAR_PITCH) if bars else ROW_GAP


def draw():
    drawn = {name: core.draw_cell(name, cells.CELLS[name]) for name in cells.DRAWN}
    drawn["intcap"] = core.draw_intcap()

    layout = db.Layout()
    layout.dbu = 0.001
    for name in drawn:
        layout.read(str(OUT / f"{name}.gds"))
    top = layout.create_cell("channel")
    canvas = Canvas(layout, top)
    boxes = {name: layout.cell(name).dbbox() for name in drawn}

    # columns and channels across
    columns = [max(boxes[cell].width() for row in ROWS for _, cell, column, _ in row
                   if column == index) for index in range(2)]
    trunk_x, x = {}, 0.0
    column_x = []
    for index, nets in enumerate(CHANNELS):
        for k, net in enumerate(nets):
            trunk_x[index, net] = snap(x + MARGIN + k * TRUNK_PITCH)
        x += channel_width(nets)
        if index < len(columns):
            column_x.append(x)
            x += columns[index]

    # rows up the macro, with the bar gaps between them
    pins, bar_y = [], {}
    y = FOOT
    for level, row in enumerate(ROWS):
        height = max(boxes[cell].height() for _, cell, _, _ in row)
        for instance, cell, column, mirror in row:
            box = boxes[cell]
            left = snap(column_x[column] + (columns[column] - box.width()) / 2)
            if mirror:
                trans = db.DTrans(db.DTrans.M90, db.DVector(left + box.right, y - box.bottom))
            else:
                trans = db.DTrans(db.DVector(left - box.left, y - box.bottom))
            top.insert(db.DCellInstArray(layout.cell(cell).cell_index(), trans))
            for name, pin in drawn[cell].pins.items():
                at = trans * db.DPoint(pin.x, pin.y)
                side = -pin.side if mirror else pin.side
                pins.append(Pin(NETS[instance][name], snap(at.x), snap(at.y),
                                column if side < 0 else column + 1))
        y += height
        gap = gap_height(level)
        for k, net in enumerate(BARS.get(level, [])):
            bar_y[net] = snap(y + MARGIN + k * BAR_PITCH)
        y += gap

    # pins on met2 to the trunk of their net in the channel that they face
    stops = {key: [] for key in trunk_x}
    for pin in pins:
        x = trunk_x.get((pin.channel, pin.net))
        if x is None:
            raise ValueError(f"{pin.net} has no trunk in channel {pin.channel}")
        end = x + PAD if pin.x < x else x - PAD
        canvas.box("met2", pin.x, pin.y - core.TRACK / 2, end, pin.y + core.TRACK / 2)
        canvas.square("via2", x, pin.y, 0.20)
        stops[pin.channel, pin.net].append(pin.y)

    # bars joining a net's trunks
    for net, y in bar_y.items():
        xs = [x for (channel, other), x in trunk_x.items() if other == net]
        canvas.box("met4", min(xs) - PAD, y - TRUNK / 2, max(xs) + PAD, y + TRUNK / 2)
        for x in xs:
            canvas.square("via3", x, y, 0.20)
        for channel in range(len(CHANNELS)):
            if (channel, net) in trunk_x:
                stops[channel, net].append(y)

    # Ports run down their outermost trunk to the bottom edge.
    for net in PORTS:
        channel = next(index for index, nets in enumerate(CHANNELS) if net in nets)
        stops[channel, net].append(0.0)

    for (channel, net), ys in stops.items():
        if len(ys) < 2:
            raise ValueError(f"{net} trunk in channel {channel} joins nothing")
        x = trunk_x[channel, net]
        low = 0.0 if min(ys) == 0.0 else min(ys) - PAD
        canvas.box("met3", x - TRUNK / 2, low, x + TRUNK / 2, max(ys) + PAD)
        if min(ys) == 0.0:
            canvas.text(net, x, TRUNK / 2, "label3")
        if net in PROBES:
            canvas.text(net, x, (min(ys) + max(ys)) / 2, "label3")

    layout.write(str(OUT / "channel.gds"))
    box = top.dbbox()
    return box.width(), box.height(), drawn


def main():
    width, height, _ = draw()
    print(f"channel  {width:7.2f} x {height:7.2f} um  {width * height:8.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
