#!/usr/bin/env python3
# ==============================================================================
# core.py    Drawn core of ota, ota_f0 and bias
# ==============================================================================
"""Every leg of circuits/core_gen.py is drawn as its units, one horizontal
diffusion strip per unit, crossed by the gates of its series segments. Strips
sit in rows, each row with a channel of met2 tracks below it. Nets that leave
a row run up and down in met1 columns right of the guard rings, except the
supply and ground, whose tracks end on the n-tap and p-tap rings."""

import pathlib
import sys
from typing import NamedTuple

import klayout.db as db

sys.path.insert(0, "circuits")
import core_gen  # noqa: E402
from core_gen import CELLS  # noqa: E402

OUT = pathlib.Path("build/layout")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "lvtn":  (125, 44), "li1":  (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "label": (68, 5),
}

# ------------------------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------------------------

GRID        = 0.005
CUT         = 0.17      # licon and mcon
CUT_OVER    = 0.04      # diffusion past licon
LI_OVER     = 0.08      # li1 past licon
LICON_PITCH = 0.34
MCON_PITCH  = 0.38
VIA         = 0.15
END         = 0.32      # strip end: contact centred, 0.075 to the gate
GAP         = 0.30      # between gates, wide enough for a dummy's contact
POLY_CAP    = 0.13
BAR_GAP     = 0.30      # diffusion to gate bar
BAR         = 0.33
IMPLANT     = 0.125
LVT         = 0.18
NPC         = 0.10
STUB        = 0.29      # met1 over mcon
STUB_OVER   = 0.06      # met1 past mcon
TRACK       = 0.32      # met2 over via
VIA_PAD     = 0.16      # metal past a via centre
TRACK_PITCH = 0.50
SPINE_PITCH = 0.60
ROW_GAP     = 0.40
TAP_CLEAR   = 0.40
STRIP_SPACE = 1.00
RING        = 0.41
RING_CLEAR  = 1.00
WELL_MARGIN = 0.30
WELL_CLEAR  = 1.50


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, name, x, y):
        self.cell.shapes(self.index["label"]).insert(db.DText(name, snap(x), snap(y)))

    def mcon(self, x, y):
        self.square("mcon", x, y, CUT)

    def via(self, x, y):
        self.square("via", x, y, VIA)


def cut_rows(low, high, pitch=LICON_PITCH):
    """Centres of contacts in a column spanning low..high."""
    count = int((high - low - 2 * CUT_OVER - CUT) / pitch + 1e-9) + 1
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [first + k * pitch for k in range(count)]


# ------------------------------------------------------------------------------
# Strip
# ------------------------------------------------------------------------------

class Strip(NamedTuple):
    model:    str
    width:    float
    length:   float
    segments: int
    left:     str
    right:    str
    gate:     str
    shorted:  bool = False

    @property
    def span(self):
        return 2 * END + self.segments * self.length + (self.segments - 1) * GAP

    @property
    def pmos(self):
        return "pfet" in self.model


def units(leg):
    if leg.segments % leg.units:
        raise ValueError(f"{leg.name}: {leg.segments} segments do not split into {leg.units} units")
    nodes = core_gen.nodes(leg)
    step = leg.segments // leg.units
    return [Strip(leg.model, leg.width, leg.length, step, nodes[k * step], nodes[(k + 1) * step],
                  leg.gate) for k in range(leg.units)]


def dummy(strip, net):
    return strip._replace(left=net, right=net, gate=net, shorted=True)


def frame(strip, x, y):
    """Gate edges, end contact columns, contact centres across the strip and the
    gate contact of a strip whose diffusion starts at (x, y)."""
    gates = [x + END + k * (strip.length + GAP) for k in range(strip.segments)]
    ends = [x + END / 2, x + strip.span - END / 2]
    cuts = cut_rows(y, y + strip.width)
    gate = (snap((gates[0] + gates[-1] + strip.length) / 2), snap(y - BAR_GAP - BAR / 2))
    return gates, ends, cuts, gate


def strip_pins(strip, x, y=0.0):
    _, ends, _, (gate_x, gate_y) = frame(strip, x, y)
    middle = snap(y + strip.width / 2)
    return [(strip.left, snap(ends[0]), middle), (strip.right, snap(ends[1]), middle),
            (strip.gate, gate_x, gate_y)]


def draw_strip(canvas, strip, x, y):
    """Diffusion, implants, gates with their bar, and contacts of one strip."""
    width, span = strip.width, strip.span
    top = y + width
    gates, ends, cuts, (gate_x, gate_y) = frame(strip, x, y)
    canvas.box("diff", x, y, x + span, top)
    canvas.box("psdm" if strip.pmos else "nsdm", x - IMPLANT, y - IMPLANT,
               x + span + IMPLANT, top + IMPLANT)
    if "lvt" in strip.model:
        canvas.box("lvtn", x - LVT, y - LVT, x + span + LVT, top + LVT)

    # gates and their bar
    bar = y - BAR_GAP - BAR
    for gate in gates:
        canvas.box("poly", gate, bar, gate + strip.length, top + POLY_CAP)
    canvas.box("poly", gates[0], bar, gates[-1] + strip.length, bar + BAR)

    # source and drain contacts
    columns = ends + ([gate - GAP / 2 for gate in gates[1:]] if strip.shorted else [])
    for column in columns:
        for cut in cuts:
            canvas.square("licon", column, cut, CUT)
    for column in ends:
        canvas.box("li1", column - CUT / 2, cuts[0] - CUT / 2 - LI_OVER,
                   column + CUT / 2, cuts[-1] + CUT / 2 + LI_OVER)

    # gate contact
    canvas.square("licon", gate_x, gate_y, CUT)
    canvas.square("npc", gate_x, gate_y, CUT + 2 * NPC)
    canvas.square("li1", gate_x, gate_y, CUT + 2 * LI_OVER)

    # A dummy ties its gaps, ends and gate together in li1.
    if strip.shorted:
        canvas.box("li1", ends[0] - CUT / 2, cuts[0] - CUT / 2 - LI_OVER,
                   ends[1] + CUT / 2, cuts[-1] + CUT / 2 + LI_OVER)
        canvas.box("li1", gate_x - CUT / 2, gate_y, gate_x + CUT / 2, cuts[0])


def abuts(first, second):
    """Consecutive units of one leg share their end contact."""
    return (not first.shorted and not second.shorted and first.right == second.left
            and first.width == second.width and first.model == second.model)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row(NamedTuple):
    strips: list
    places: list        # x of each strip
    width:  float


def row(strips):
    places, x = [], 0.0
    for k, strip in enumerate(strips):
        if k:
            step = -END if abuts(strips[k - 1], strip) else STRIP_SPACE
            x = places[-1] + strips[k - 1].span + step
        places.append(snap(x))
    return Row(strips, places, snap(places[-1] + strips[-1].span))


def column(strips, ends=None):
    """One strip a row, with dummy rows on the nets of ends above and below."""
    rows = [[strip] for strip in strips]
    if ends:
        rows = [[dummy(strips[0], ends[0])]] + rows + [[dummy(strips[-1], ends[1])]]
    return [row(strips) for strips in rows]


def fill(strips, width, net):
    """Rows no wider than width, with a dummy at each end of every row."""
    rows, current = [], []
    for strip in strips:
        trial = [dummy(strip, net)] + current + [strip, dummy(strip, net)]
        if current and row(trial).width > width:
            rows.append(current)
            current = []
        current.append(strip)
    rows.append(current)
    return [row([dummy(part[0], net)] + part + [dummy(part[-1], net)]) for part in rows]


# ------------------------------------------------------------------------------
# Placement of each cell
# ------------------------------------------------------------------------------
# The inputs and diffusors form one common-centroid array of strips, crossed:
# A B B A over the inputs and B A A B over the diffusors. Tails and the bias
# diode units are flanked by dummy rows, the mirrors by a dummy at each end
# of every row.

def ota_plan(legs, supply, ground):
    m1a, m1b, m2a, m2b = (units(legs[name]) for name in ("m1a", "m1b", "m2a", "m2b"))
    tails = column(units(legs["mt1"]) + units(legs["mt2"]), ends=(supply, supply))
    array = column([m1a[0], m1b[0], m1b[1], m1a[1], m2b[0], m2a[0], m2a[1], m2b[1]])
    width = max(part.width for part in tails + array)
    pmirror = fill(units(legs["mpd"]) + units(legs["mpo"]), width, supply)
    nmirror = fill(sum((units(legs[name]) for name in ("mda", "mdb", "mnc", "mno")), []),
                   width, ground)
    return [tails, array, pmirror], [nmirror]


def bias_plan(legs, supply, ground):
    diodes = sum((units(legs[f"mr{k}"]) for k in range(1, 5)), [])
    return [column(diodes, ends=(legs["md1"].drain, legs["md2"].drain))], []


PLANS = {"ota": ota_plan, "ota_f0": ota_plan, "bias": bias_plan}


# ------------------------------------------------------------------------------
# Drawing and wiring
# ------------------------------------------------------------------------------

def pins_of(part, shift):
    pins = []
    for strip, x in zip(part.strips, part.places):
        for pin in strip_pins(strip, x + shift):
            if pin not in pins:
                pins.append(pin)
    return pins


def tracked(pins, rows_of, supply, ground, ports):
    """Nets of a row that need a track."""
    nets = []
    for net, _, _ in pins:
        distinct = {(x, y) for other, x, y in pins if other == net}
        if (net in (supply, ground) or net in ports or len(rows_of[net]) > 1
                or len(distinct) > 1) and net not in nets:
            nets.append(net)
    return nets


def channel_height(count):
    return count * TRACK_PITCH + BAR_GAP + BAR + BAR_GAP


def stack_rows(parts, heights, y):
    """Bottom of each row's channel, rows placed upwards from y; returns them and the top.
    Every row has a tap bar under its channel."""
    bases, top = [], y
    for part in parts:
        y += RING + TAP_CLEAR
        bases.append(snap(y))
        y = y + heights[id(part)] + max(strip.width for strip in part.strips) + POLY_CAP
        top = y
        y += ROW_GAP
    return bases, top


def draw_cell(name, cell):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)

    legs = {leg.name: leg for leg in cell.legs}
    ports = cell.ports.split()
    supply = next(leg.body for leg in cell.legs if "pfet" in leg.model)
    # Ports end with the supply and the ground, which a cell without NMOS
    # still needs for its p-tap ring.
    ground = next((leg.body for leg in cell.legs if "nfet" in leg.model), ports[-1])
    # rows bottom up
    pmos_groups, nmos_groups = PLANS[name](legs, supply, ground)
    groups = [group[::-1] for group in nmos_groups[::-1] + pmos_groups[::-1]]
    nmos = sum(groups[:len(nmos_groups)], [])
    pmos = sum(groups[len(nmos_groups):], [])
    parts = nmos + pmos
    width = max(part.width for part in parts)

    # nets of each row
    shifts = [snap((width - part.width) / 2) for part in parts]
    pins = [pins_of(part, shift) for part, shift in zip(parts, shifts)]
    rows_of = {}
    for k, row_pins in enumerate(pins):
        for net, _, _ in row_pins:
            rows_of.setdefault(net, set()).add(k)
    tracks = [tracked(row_pins, rows_of, supply, ground, ports) for row_pins in pins]

    # Rows of a group share one channel height, which keeps the centroid of
    # the array true.
    heights, first = {}, 0
    for group in groups:
        last = first + len(group)
        most = max(len(row_tracks) for row_tracks in tracks[first:last])
        for part in group:
            heights[id(part)] = channel_height(most)
        first = last

    # rows and guard rings
    nmos_bases, nmos_top = stack_rows(nmos, heights, 0.0)
    pmos_bottom = snap(nmos_top + WELL_CLEAR + WELL_MARGIN + RING + RING_CLEAR) if nmos else 0.0
    pmos_bases, pmos_top = stack_rows(pmos, heights, pmos_bottom)
    bases = nmos_bases + pmos_bases

    nring = (-RING_CLEAR - RING, pmos_bottom - RING_CLEAR - RING,
             width + RING_CLEAR + RING, pmos_top + RING_CLEAR + RING)
    well = (nring[0] - WELL_MARGIN, nring[1] - WELL_MARGIN,
            nring[2] + WELL_MARGIN, nring[3] + WELL_MARGIN)
    pring = (well[0] - RING_CLEAR - RING,
             (-RING_CLEAR if nmos else well[1] - RING_CLEAR) - RING,
             well[2] + RING_CLEAR + RING, well[3] + RING_CLEAR + RING)
    canvas.box("nwell", *well)
    ring(canvas, *nring, "nsdm")
    ring(canvas, *pring, "psdm")
    for base in nmos_bases:
        tap_bar(canvas, pring[0] + RING, base - TAP_CLEAR - RING, pring[2] - RING,
                base - TAP_CLEAR, "psdm")
    for base in pmos_bases:
        tap_bar(canvas, nring[0] + RING, base - TAP_CLEAR - RING, nring[2] - RING,
                base - TAP_CLEAR, "nsdm")
    supply_x = snap(nring[0] + RING / 2)
    ground_x = snap(pring[2] - RING / 2)
    rail(canvas, supply_x, nring[1], nring[3], supply)
    rail(canvas, ground_x, pring[1], pring[3], ground)

    # columns for nets that leave their row
    spines = [net for net in ports if net not in (supply, ground)]
    spines += [net for net in rows_of if len(rows_of[net]) > 1
               and net not in spines and net not in (supply, ground)]
    spine_x = {net: snap(pring[2] + RING_CLEAR + TRACK / 2 + k * SPINE_PITCH)
               for k, net in enumerate(spines)}
    spine_y = {}

    # strips, stubs and tracks
    for part, base, shift, row_pins, row_tracks in zip(parts, bases, shifts, pins, tracks):
        diff_y = base + heights[id(part)]
        for strip, x in zip(part.strips, part.places):
            draw_strip(canvas, strip, x + shift, diff_y)
        for index, net in enumerate(row_tracks):
            track_y = snap(base + (index + 0.5) * TRACK_PITCH)
            xs = []
            for px, py in [(px, py) for other, px, py in row_pins if other == net]:
                py = snap(py + diff_y)
                canvas.mcon(px, py)
                canvas.box("met1", px - STUB / 2, track_y - VIA_PAD,
                           px + STUB / 2, py + CUT / 2 + STUB_OVER)
                canvas.via(px, track_y)
                xs.append(px)
            target = {supply: supply_x, ground: ground_x}.get(net, spine_x.get(net))
            if target is not None:
                canvas.via(target, track_y)
                xs.append(target)
                spine_y.setdefault(net, []).append(track_y)
            canvas.box("met2", min(xs) - VIA_PAD, track_y - TRACK / 2,
                       max(xs) + VIA_PAD, track_y + TRACK / 2)

    for net, x in spine_x.items():
        ys = spine_y[net]
        low, high = min(ys) - VIA_PAD, max(ys) + VIA_PAD
        canvas.box("met1", x - TRACK / 2, low, x + TRACK / 2, high)
        canvas.text(net, x, (low + high) / 2)

    OUT.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT / f"{name}.gds"))
    box = top.dbbox()
    return box.width(), box.height()


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

def tap_bar(canvas, x0, y0, x1, y1, implant):
    """Tap with li1 over it, contacted along its length clear of its ends."""
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box("li1", x0, y0, x1, y1)
    canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if x1 - x0 > y1 - y0:
        for at in cut_rows(x0 + RING, x1 - RING):
            canvas.square("licon", at, (y0 + y1) / 2, CUT)
    else:
        for at in cut_rows(y0 + RING, y1 - RING):
            canvas.square("licon", (x0 + x1) / 2, at, CUT)


def ring(canvas, x0, y0, x1, y1, implant):
    """Tap ring of width RING just inside the box x0, y0, x1, y1."""
    for side in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                 (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
        tap_bar(canvas, *side, implant)


def rail(canvas, x, y0, y1, net):
    """met1 over one side of a ring, tied down by mcons, carrying the label."""
    canvas.box("met1", x - RING / 2, y0, x + RING / 2, y1)
    for at in cut_rows(y0 + RING, y1 - RING, MCON_PITCH):
        canvas.mcon(x, at)
    canvas.text(net, x, (y0 + y1) / 2)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    for name, cell in CELLS.items():
        width, height = draw_cell(name, cell)
        print(f"{name:8s} {width:7.2f} x {height:7.2f} um  {width * height:8.0f} um2")


if __name__ == "__main__":
    main()
