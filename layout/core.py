#!/usr/bin/env python3
# ==============================================================================
# core.py    Drawn core of ota, ota_f0 and bias
# ==============================================================================
"""Every leg of the drawn cells of ciegm/cells.py is drawn as its units, one horizontal
diffusion strip per unit, crossed by the gates of its series segments. Strips
sit in rows, each row with a channel of met2 tracks below it. Nets that leave
a row run up and down in met1 columns outside the guard rings, left or right
as their pins lie. Strip ends on the supply or the ground drop in li1 to the
tap bar under their row."""

import math
import pathlib
import random
from typing import NamedTuple

import klayout.db as db

from ciegm import cells

OUT = pathlib.Path("build/layout")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "lvtn":  (125, 44), "li1":  (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "label": (68, 5),
    "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44), "met4":  (71, 20),
    "capm":  (89, 44), "rpm":   (86, 20), "polyres": (66, 13),
    "label2": (69, 5), "label3": (70, 5), "label4": (71, 5),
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
WELL_SPACE  = 1.40      # between n-wells on different nets
ROW_PITCH   = 5.00      # typical mirror row, weighs row against column error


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

    def text(self, name, x, y, layer="label"):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, snap(x), snap(y)))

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
    leg:      str = ""

    @property
    def span(self):
        return 2 * END + self.segments * self.length + (self.segments - 1) * GAP

    @property
    def pmos(self):
        return "pfet" in self.model


def units(leg):
    if leg.segments % leg.units:
        raise ValueError(f"{leg.name}: {leg.segments} segments do not split into {leg.units} units")
    nodes = cells.nodes(leg)
    step = leg.segments // leg.units
    return [Strip(leg.model, leg.width, leg.length, step, nodes[k * step], nodes[(k + 1) * step],
                  leg.gate, leg=leg.name) for k in range(leg.units)]


def dummy(strip, net):
    return strip._replace(left=net, right=net, gate=net, shorted=True, leg="")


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


def strap(canvas, strip, x, y, tap_top, net):
    """li1 from each end of the strip on net down into the tap bar under its row."""
    _, ends, cuts, _ = frame(strip, x, y)
    for column, end in zip(ends, (strip.left, strip.right)):
        if end == net:
            canvas.box("li1", column - CUT / 2, tap_top - RING / 2, column + CUT / 2, cuts[0])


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


# ------------------------------------------------------------------------------
# Common-centroid arrays
# ------------------------------------------------------------------------------

def scatter(groups, weight):
    """Sum of squared distances between the centroids of every two groups;
    groups hold slot coordinates, and weight scales x against y."""
    centres = [(sum(x for x, _ in group) / len(group), sum(y for _, y in group) / len(group))
               for group in groups]
    return sum((weight * (xa - xb)) ** 2 + (ya - yb) ** 2
               for k, (xa, ya) in enumerate(centres) for xb, yb in centres[k + 1:])


def spread(counts, rows, columns, weight, rounds=400):
    """Group of every slot of a rows x columns array, row by row, with -1 for
    an empty slot, chosen so that the centroids of the groups coincide as
    closely as the slots allow."""
    slots = [(column - (columns - 1) / 2, level - (rows - 1) / 2)
             for level in range(rows) for column in range(columns)]
    if sum(counts) > len(slots):
        raise ValueError(f"{sum(counts)} units do not fit {rows} x {columns} slots")
    labels = [group for group, count in enumerate(counts) for _ in range(count)]
    labels += [-1] * (len(slots) - len(labels))

    def cost(labels):
        return scatter([[slots[k] for k, label in enumerate(labels) if label == group]
                        for group in range(len(counts))], weight)

    # Steepest descent over swaps, restarted from a few random swaps of the
    # best so far. The seed is fixed, so the drawing is repeatable.
    generator = random.Random(1)
    best, best_cost = labels[:], cost(labels)
    current = labels[:]
    for _ in range(rounds):
        current_cost = cost(current)
        while True:
            trials = []
            for first in range(len(slots)):
                for second in range(first + 1, len(slots)):
                    if current[first] != current[second]:
                        current[first], current[second] = current[second], current[first]
                        trials.append((cost(current), first, second))
                        current[first], current[second] = current[second], current[first]
            trial_cost, first, second = min(trials)
            if trial_cost >= current_cost - 1e-12:
                break
            current[first], current[second] = current[second], current[first]
            current_cost = trial_cost
        if current_cost < best_cost - 1e-12:
            best, best_cost = current[:], current_cost
        if best_cost < 1e-12:
            break
        current = best[:]
        for _ in range(3):
            first, second = generator.sample(range(len(slots)), 2)
            current[first], current[second] = current[second], current[first]
    return best


def flipped(strip):
    return strip._replace(left=strip.right, right=strip.left)


def array_cost(grid, tap, leaving, sides):
    """Abutting neighbours, most and total track lanes of a row, and nets
    that need a column, for an array of strips on an even pitch routed as
    draw_cell routes it, with the side of every such net. Only the nets in
    leaving have pins outside, and those in sides keep the side given."""
    pitch = grid[0][0].span + STRIP_SPACE
    abutting = sum(abuts(first, second)
                   for strips in grid for first, second in zip(strips, strips[1:]))
    pins = []
    for strips in grid:
        row_pins = {}
        for column, strip in enumerate(strips, 1):
            x = column * pitch
            for net, at in ((strip.left, x + END / 2), (strip.right, x + strip.span - END / 2),
                            (strip.gate, x + strip.span / 2)):
                if net != tap:
                    row_pins[net, at] = True
        pins.append(list(row_pins))

    rows_of, places_of = {}, {}
    for level, row_pins in enumerate(pins):
        for net, at in row_pins:
            rows_of.setdefault(net, set()).add(level)
            places_of.setdefault(net, []).append(at)
    middle = ((len(grid[0]) + 2) * pitch - STRIP_SPACE) / 2
    side = {net: sides.get(net, -1 if sum(xs) / len(xs) < middle else 1)
            for net, xs in places_of.items() if net in leaving or len(rows_of[net]) > 1}

    counts = []
    for row_pins in pins:
        xs_of = {}
        for net, at in row_pins:
            xs_of.setdefault(net, []).append(at)
        spans = {}
        for net, xs in xs_of.items():
            if net in side:
                spans[net] = (-math.inf, max(xs)) if side[net] < 0 else (min(xs), math.inf)
            elif len(xs) > 1:
                spans[net] = (min(xs), max(xs))
        counts.append(max(lanes(spans, TRACK_PITCH).values(), default=-1) + 1)
    return (abutting, max(counts), sum(counts), len(side)), side


def common_centroid(groups, columns, net, sides, guard=(True, True), rounds=2000):
    """Rows of the units of every group from the top, interleaved so that all
    groups share one centroid, with a dummy in each empty slot and at both
    ends of every row, and a dummy row along the whole array above and below
    it where guard says so. The side of the column of every net that leaves a
    row is added to sides."""
    template = groups[0][0]
    if any(strip.span != template.span for group in groups for strip in group):
        raise ValueError("common-centroid units must have one span")
    rows = -(-sum(len(group) for group in groups) // columns)
    weight = (template.span + STRIP_SPACE) / ROW_PITCH
    labels = spread([len(group) for group in groups], rows, columns, weight)
    leaving = {strip.gate for group in groups for strip in group}
    leaving |= {group[0].left for group in groups}

    # Units of a stack first fill its slots right to left, so that no two
    # neighbours of one stack abut.
    slots_of = [sorted((index for index, label in enumerate(labels) if label == group),
                       key=lambda index: (index // columns, -(index % columns)))
                for group in range(len(groups))]
    choice = [[(unit, False) for unit in group] for group in groups]

    def grid_of(choice):
        slots = [dummy(template, net)] * len(labels)
        for group, picks in enumerate(choice):
            for index, (unit, flip) in zip(slots_of[group], picks):
                slots[index] = flipped(unit) if flip else unit
        return [slots[level * columns:(level + 1) * columns] for level in range(rows)]

    # Which unit takes which slot of its stack, and which way round it is
    # drawn, leaves every centroid as it is. A seeded search over both picks
    # the order that needs the fewest track lanes. Abutting neighbours come
    # first in its cost, because a shared contact shortens the row and moves
    # the centroids off the even pitch.
    generator = random.Random(1)
    cost, chosen = array_cost(grid_of(choice), net, leaving, sides)
    for _ in range(rounds):
        trial = [picks[:] for picks in choice]
        picks = trial[generator.randrange(len(trial))]
        first, second = generator.sample(range(len(picks)), 2) if len(picks) > 1 else (0, 0)
        if generator.random() < 0.5:
            picks[first], picks[second] = picks[second], picks[first]
        else:
            picks[first] = (picks[first][0], not picks[first][1])
        trial_cost, trial_sides = array_cost(grid_of(trial), net, leaving, sides)
        if trial_cost <= cost:
            choice, cost, chosen = trial, trial_cost, trial_sides

    sides.update(chosen)
    edge = [[dummy(template, net)] * columns]
    grid = edge * guard[0] + grid_of(choice) + edge * guard[1]
    end = dummy(template, net)
    return [row([end] + strips + [end]) for strips in grid]


# ------------------------------------------------------------------------------
# Placement of each cell
# ------------------------------------------------------------------------------
# The inputs and diffusors form one common-centroid array of strips, crossed:
# A B B A over the inputs and B A A B over the diffusors. Tails and the bias
# diode units are flanked by dummy rows. The four NMOS mirror stacks share
# one centroid, with a dummy row on both sides of their array, and the PMOS
# diode and output share another, with a dummy row on the side of the
# n-well edge.

def ota_plan(legs, supply, ground):
    m1a, m1b, m2a, m2b = (units(legs[name]) for name in ("m1a", "m1b", "m2a", "m2b"))
    tails = column(units(legs["mt1"]) + units(legs["mt2"]), ends=(supply, supply))
    array = column([m1a[0], m1b[0], m1b[1], m1a[1], m2b[0], m2a[0], m2a[1], m2b[1]])
    # OUT leaves on the left, which the channel macro turns to its middle.
    sides = {"out": -1}
    nmirror = common_centroid([units(legs[name]) for name in ("mda", "mdb", "mnc", "mno")], 7,
                              ground, sides)
    pmirror = common_centroid([units(legs["mpd"]), units(legs["mpo"])], 5, supply, sides,
                              guard=(False, True))
    return [tails, array, pmirror], [nmirror], sides


# Rows of the diode, top down: the base (mr*) and the trim units (mb*) lie
# symmetric about the middle row, so the two share one centroid, and every
# row is one strip between dummy rows. Strips of a stack take the rows in
# their order along it.
BIAS_ROWS = ["mrl", "mb0", "mrl", "mb0", "mrl", "mb0", "mrl", "mb0", "mb1", "mrc", "mb1", "mb2",
             "mrba", "mb4a", "mb3", "mb4b", "mrbb", "mb2", "mb1", "mrc", "mb1", "mb0", "mrl",
             "mb0", "mrl", "mb0", "mrl", "mb0", "mrl"]


def bias_plan(legs, supply, ground):
    queues = {name: units(legs[name]) for name in set(BIAS_ROWS)}
    diodes = [queues[name].pop(0) for name in BIAS_ROWS]
    if any(queues.values()):
        raise ValueError("bias: strips left out of BIAS_ROWS")
    switches = sum((units(legs[f"mp{bit}"]) for bit in range(5)), [])
    pulls = sum((units(legs[f"mn{bit}"]) for bit in range(5)), [])
    sides = {f"trim{bit}": 1 for bit in range(5)}
    return ([column(diodes, ends=(legs["md1"].drain, legs["md2"].drain)), [row(switches)]],
            [[row(pulls)]], sides)


# The follower takes the place of the NMOS rows, in an n-well island of its
# own whose ring and tap bar are on its body, OUT.
def buffer_plan(legs, supply, ground):
    source = column(units(legs["ms"]), ends=(supply, supply))
    return [source], [[row(units(legs["mf"]))]], {}


PLANS = {"ota": ota_plan, "ota_f0": ota_plan, "bias": bias_plan, "buffer": buffer_plan}


# ------------------------------------------------------------------------------
# Drawing and wiring
# ------------------------------------------------------------------------------

def pins_of(part, shift, tap):
    """Pins of a row, less those on the net of its tap bar, which are strapped down to it."""
    pins = []
    for strip, x in zip(part.strips, part.places):
        for pin in strip_pins(strip, x + shift):
            if pin[0] != tap and pin not in pins:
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


def lanes(spans, gap):
    """Lane of every span (low, high), by the left-edge rule: spans that share
    a lane lie at least gap apart."""
    ends, chosen = [], {}
    for key, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        lane = next((k for k, end in enumerate(ends) if low - end >= gap), len(ends))
        if lane == len(ends):
            ends.append(high)
        ends[lane] = high
        chosen[key] = lane
    return chosen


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
    pmos_groups, nmos_groups, planned_sides = PLANS[name](legs, supply, ground)
    groups = [group[::-1] for group in nmos_groups[::-1] + pmos_groups[::-1]]
    nmos = sum(groups[:len(nmos_groups)], [])
    pmos = sum(groups[len(nmos_groups):], [])
    parts = nmos + pmos
    width = max(part.width for part in parts)
    island = legs[nmos[0].strips[0].leg].body if nmos and nmos[0].strips[0].pmos else None

    # Nets of each row. Pins of an island row on its body are kept, because
    # they carry the body out to the rest of the net.
    shifts = [snap((width - part.width) / 2) for part in parts]
    taps = [island or ground] * len(nmos) + [supply] * len(pmos)
    pins = [pins_of(part, shift, None if island and k < len(nmos) else tap)
            for k, (part, shift, tap) in enumerate(zip(parts, shifts, taps))]
    rows_of = {}
    for k, row_pins in enumerate(pins):
        for net, _, _ in row_pins:
            rows_of.setdefault(net, set()).add(k)

    # Nets that leave their row go to a column on the side that the mirror
    # arrays chose, or else on the side nearer their pins.
    spines = [net for net in ports if net not in (supply, ground)]
    spines += [net for net in rows_of if len(rows_of[net]) > 1
               and net not in spines and net not in (supply, ground)]
    side = {supply: -1, ground: 1}
    for net in spines:
        xs = [px for row_pins in pins for other, px, _ in row_pins if other == net]
        side[net] = planned_sides.get(net, -1 if sum(xs) / len(xs) < width / 2 else 1)

    # tracks of each row, shared by nets whose spans do not overlap
    tracks = []
    for row_pins in pins:
        spans = {}
        for net in tracked(row_pins, rows_of, supply, ground, ports):
            xs = [px for other, px, _ in row_pins if other == net]
            low, high = min(xs), max(xs)
            spans[net] = {-1: (-math.inf, high), 1: (low, math.inf)}.get(side.get(net), (low, high))
        tracks.append(lanes(spans, TRACK_PITCH))

    # Rows of a group share one channel height, which keeps the centroid of
    # the array true.
    heights, first = {}, 0
    for group in groups:
        last = first + len(group)
        most = max(max(row_tracks.values(), default=-1) + 1 for row_tracks in tracks[first:last])
        for part in group:
            heights[id(part)] = channel_height(most)
        first = last

    # rows and guard rings
    # An island's ring keeps to its own rows, so its well adds little
    # junction capacitance to its net.
    nmos_bases, nmos_top = stack_rows(nmos, heights, 0.0)
    lower = list(zip(shifts[:len(nmos)], nmos))
    left = min((shift for shift, _ in lower), default=0.0)
    right = max((shift + part.width for shift, part in lower), default=width)
    iring = (left - RING_CLEAR - RING, -RING_CLEAR - RING, right + RING_CLEAR + RING,
             nmos_top + RING_CLEAR + RING)
    iwell = (iring[0] - WELL_MARGIN, iring[1] - WELL_MARGIN,
             iring[2] + WELL_MARGIN, iring[3] + WELL_MARGIN)
    if island:
        pmos_bottom = snap(iwell[3] + WELL_SPACE + WELL_MARGIN + RING + RING_CLEAR)
    else:
        pmos_bottom = snap(nmos_top + WELL_CLEAR + WELL_MARGIN + RING + RING_CLEAR) if nmos else 0.0
    pmos_bases, pmos_top = stack_rows(pmos, heights, pmos_bottom)
    bases = nmos_bases + pmos_bases

    nring = (-RING_CLEAR - RING, pmos_bottom - RING_CLEAR - RING,
             width + RING_CLEAR + RING, pmos_top + RING_CLEAR + RING)
    well = (nring[0] - WELL_MARGIN, nring[1] - WELL_MARGIN,
            nring[2] + WELL_MARGIN, nring[3] + WELL_MARGIN)
    bottom = iwell[1] - RING_CLEAR if island else -RING_CLEAR if nmos else well[1] - RING_CLEAR
    pring = (well[0] - RING_CLEAR - RING, bottom - RING,
             well[2] + RING_CLEAR + RING, well[3] + RING_CLEAR + RING)
    canvas.box("nwell", *well)
    ring(canvas, *nring, "nsdm")
    ring(canvas, *pring, "psdm")
    if island:
        canvas.box("nwell", *iwell)
        ring(canvas, *iring, "nsdm")
    for base in nmos_bases:
        if island:
            tap_bar(canvas, iring[0] + RING, base - TAP_CLEAR - RING, iring[2] - RING,
                    base - TAP_CLEAR, "nsdm")
        else:
            tap_bar(canvas, pring[0] + RING, base - TAP_CLEAR - RING, pring[2] - RING,
                    base - TAP_CLEAR, "psdm")
    for base in pmos_bases:
        tap_bar(canvas, nring[0] + RING, base - TAP_CLEAR - RING, nring[2] - RING,
                base - TAP_CLEAR, "nsdm")
    supply_x = snap(nring[0] + RING / 2)
    ground_x = snap(pring[2] - RING / 2)
    rail(canvas, supply_x, nring[1], nring[3], supply)
    rail(canvas, ground_x, pring[1], pring[3], ground)

    # Columns for nets that leave their row, shared by nets whose tracks lie
    # apart in height.
    track_ys = {}
    for base, row_tracks in zip(bases, tracks):
        for net, lane in row_tracks.items():
            track_ys.setdefault(net, []).append(snap(base + (lane + 0.5) * TRACK_PITCH))
    spine_x = {}
    for direction, edge in ((-1, pring[0]), (1, pring[2])):
        spans = {net: (min(track_ys[net]), max(track_ys[net]))
                 for net in spines if side[net] == direction}
        for net, lane in lanes(spans, TRACK_PITCH).items():
            spine_x[net] = snap(edge + direction * (RING_CLEAR + TRACK / 2 + lane * SPINE_PITCH))

    # strips, stubs and tracks
    placed = {}
    for part, base, shift, tap, row_pins, row_tracks in zip(parts, bases, shifts, taps, pins,
                                                            tracks):
        diff_y = base + heights[id(part)]
        for strip, x in zip(part.strips, part.places):
            draw_strip(canvas, strip, x + shift, diff_y)
            strap(canvas, strip, x + shift, diff_y, base - TAP_CLEAR, tap)
            if not strip.shorted:
                box = (x + shift, diff_y, x + shift + strip.span, diff_y + strip.width)
                area = strip.segments * strip.length * strip.width
                placed.setdefault(strip.leg, []).append((box, area))
        for net, lane in row_tracks.items():
            track_y = snap(base + (lane + 0.5) * TRACK_PITCH)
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
            canvas.box("met2", min(xs) - VIA_PAD, track_y - TRACK / 2,
                       max(xs) + VIA_PAD, track_y + TRACK / 2)

    for net, x in spine_x.items():
        ys = track_ys[net]
        low, high = min(ys) - VIA_PAD, max(ys) + VIA_PAD
        canvas.box("met1", x - TRACK / 2, low, x + TRACK / 2, high)
        canvas.text(net, x, (low + high) / 2)

    # Every port leaves on met2 at the cell's side: the top track of its
    # column runs on out, and the rails are tapped at the top of their ring,
    # where no track crosses.
    edge = top.dbbox()
    access = {supply: (supply_x, snap(nring[3] - RING / 2), -1),
              ground: (ground_x, snap(pring[3] - RING / 2), 1)}
    for net in spine_x:
        access[net] = (spine_x[net], max(track_ys[net]), side[net])
    pins = {}
    for net in ports:
        x, y, direction = access[net]
        if net in (supply, ground):
            canvas.via(x, y)
        end = edge.left if direction < 0 else edge.right
        canvas.box("met2", x - direction * VIA_PAD, y - TRACK / 2, end, y + TRACK / 2)
        pins[net] = Pin(snap(end), y, direction)

    OUT.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT / f"{name}.gds"))
    box = top.dbbox()
    return Drawn(box.width(), box.height(), matching(placed, MATCHED[name], well), pins)


class Pin(NamedTuple):
    x:    float     # on the cell's side
    y:    float     # centre of its met2
    side: int       # -1 left, 1 right


class Drawn(NamedTuple):
    width:  float
    height: float
    table:  list
    pins:   dict


# ------------------------------------------------------------------------------
# Integrating capacitor
# ------------------------------------------------------------------------------
# intcap is 15 MIM units in three rows of five on one met3 bottom plate, with
# their top plates strapped in met4, and three res_high_po segments in a
# serpentine below them. The first segment's free head is TOP, and the last
# one's rises in a via stack to the top plates, 3 um clear of the bottom
# plate. A p-tap bar under the segments is their body and VSS, and a met3 tab
# of the bottom plate drops onto it.

MIM_UNITS     = 15
MIM_COLUMNS   = 5
MIM_SIDE      = 30.58
MIM_SPACE     = 0.84    # capm.2a
MIM_BOTTOM    = 0.20    # met3 past capm
MIM_TOP       = 0.195   # met4 inside capm
MIM_VIA       = 0.20
MIM_VIA_PITCH = 0.40
MIM_VIA_EDGE  = 0.39    # capm edge to the first via3
MIM_STRAP     = 4.00    # met4 between top plates

RES_SEGMENTS  = 9
RES_WIDTH     = 0.35
RES_LENGTH    = 47.0
RES_HEAD      = 2.08    # poly past the body
RES_SLOT      = (0.19, 2.00)
RES_SLOT_FROM = 0.02    # body end to the slot
RES_PITCH     = 2.20    # keeps rpm 0.93 apart
RES_RPM_SIDE  = 0.46
RES_RPM_END   = 0.20
RES_PSDM      = 0.11
RES_NPC       = 0.095
RES_START     = 10.0    # left head, clear of the bottom plate tab
PLATE_CLEAR   = 3.00    # other met3 to the bottom plate
TAP_GAP       = 1.50
TAB           = 1.20


def stack(canvas, x, y, top):
    """Contacts from li1 up to metal level top (1 to 4), centred on (x, y)."""
    canvas.mcon(x, y)
    canvas.square("met1", x, y, 0.40)
    cuts = [("via", 0.15, "met2", 0.50), ("via2", 0.20, "met3", 0.50),
            ("via3", 0.20, "met4", 0.60)]
    for via, size, metal, pad in cuts[:top - 1]:
        canvas.square(via, x, y, size)
        canvas.square(metal, x, y, pad)


def draw_intcap(name="intcap"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)

    # resistor segments from the bottom up, r1 first
    span = RES_HEAD + RES_LENGTH + RES_HEAD
    tap_top = 0.0
    first = tap_top + TAP_GAP + RES_RPM_SIDE + RES_WIDTH / 2
    centres = [snap(first + k * RES_PITCH) for k in range(RES_SEGMENTS)]
    heads = []
    for y in centres:
        x0, x1 = RES_START, RES_START + span
        canvas.box("poly", x0, y - RES_WIDTH / 2, x1, y + RES_WIDTH / 2)
        canvas.box("polyres", x0 + RES_HEAD, y - RES_WIDTH / 2, x1 - RES_HEAD, y + RES_WIDTH / 2)
        canvas.box("psdm", x0 - RES_PSDM, y - RES_WIDTH / 2 - RES_PSDM,
                   x1 + RES_PSDM, y + RES_WIDTH / 2 + RES_PSDM)
        canvas.box("npc", x0 - RES_NPC, y - RES_WIDTH / 2 - RES_NPC,
                   x1 + RES_NPC, y + RES_WIDTH / 2 + RES_NPC)
        canvas.box("rpm", x0 - RES_RPM_END, y - RES_WIDTH / 2 - RES_RPM_SIDE,
                   x1 + RES_RPM_END, y + RES_WIDTH / 2 + RES_RPM_SIDE)
        ends = []
        for inner, outward in ((x0 + RES_HEAD, -1), (x1 - RES_HEAD, 1)):
            near = inner + outward * RES_SLOT_FROM
            far = near + outward * RES_SLOT[1]
            canvas.box("licon", near, y - RES_SLOT[0] / 2, far, y + RES_SLOT[0] / 2)
            canvas.box("li1", near - outward * LI_OVER, y - RES_WIDTH / 2,
                       far + outward * LI_OVER, y + RES_WIDTH / 2)
            ends.append(snap((near + far) / 2))
        heads.append(ends)

    # Serpentine: r1 runs right to left, so TOP is its right head and the
    # plate end is the left head of r3.
    for k in range(RES_SEGMENTS - 1):
        x = heads[k][0] if k % 2 == 0 else heads[k][1]
        canvas.box("li1", x - RES_WIDTH / 2, centres[k], x + RES_WIDTH / 2, centres[k + 1])
    top_x, top_y = heads[0][1], centres[0]
    plate_x, plate_y = heads[-1][0 if RES_SEGMENTS % 2 else 1], centres[-1]
    stack(canvas, top_x, top_y, 2)

    # MIM array on one bottom plate
    base = snap(centres[-1] + RES_WIDTH / 2 + RES_RPM_SIDE + PLATE_CLEAR + MIM_BOTTOM)
    rows = -(-MIM_UNITS // MIM_COLUMNS)
    pitch = MIM_SIDE + MIM_SPACE
    width = MIM_COLUMNS * pitch - MIM_SPACE
    height = rows * pitch - MIM_SPACE
    canvas.box("met3", -MIM_BOTTOM, base - MIM_BOTTOM, width + MIM_BOTTOM, base + height + MIM_BOTTOM)
    count = int((MIM_SIDE - 2 * MIM_VIA_EDGE - MIM_VIA) / MIM_VIA_PITCH + 1e-9) + 1
    offsets = [MIM_VIA_EDGE + MIM_VIA / 2 + k * MIM_VIA_PITCH for k in range(count)]
    for unit in range(MIM_UNITS):
        x0 = (unit % MIM_COLUMNS) * pitch
        y0 = base + (unit // MIM_COLUMNS) * pitch
        canvas.box("capm", x0, y0, x0 + MIM_SIDE, y0 + MIM_SIDE)
        canvas.box("met4", x0 + MIM_TOP, y0 + MIM_TOP, x0 + MIM_SIDE - MIM_TOP,
                   y0 + MIM_SIDE - MIM_TOP)
        for dx in offsets:
            for dy in offsets:
                canvas.square("via3", x0 + dx, y0 + dy, MIM_VIA)

    # top plates strapped to their neighbours
    for unit in range(MIM_UNITS):
        column, level = unit % MIM_COLUMNS, unit // MIM_COLUMNS
        x0, y0 = column * pitch, base + level * pitch
        middle_x, middle_y = x0 + MIM_SIDE / 2, y0 + MIM_SIDE / 2
        if column + 1 < MIM_COLUMNS and unit + 1 < MIM_UNITS:
            canvas.box("met4", x0 + MIM_SIDE - MIM_TOP, middle_y - MIM_STRAP / 2,
                       x0 + pitch + MIM_TOP, middle_y + MIM_STRAP / 2)
        if unit + MIM_COLUMNS < MIM_UNITS:
            canvas.box("met4", middle_x - MIM_STRAP / 2, y0 + MIM_SIDE - MIM_TOP,
                       middle_x + MIM_STRAP / 2, y0 + pitch + MIM_TOP)

    # plate end of the resistor up to the first top plate
    stack(canvas, plate_x, plate_y, 4)
    canvas.box("met4", plate_x - 0.5, plate_y - 0.3, plate_x + 0.5, base + MIM_TOP + 1.0)

    # body tap, and the bottom plate's tab down onto it
    tap_bar(canvas, -MIM_BOTTOM, tap_top - RING, width + MIM_BOTTOM, tap_top, "psdm")
    tab_x = snap(-MIM_BOTTOM + TAB / 2)
    tab_y = snap(tap_top - RING / 2)
    canvas.box("met3", tab_x - TAB / 2, tab_y - 0.25, tab_x + TAB / 2, base)
    stack(canvas, tab_x, tab_y, 3)

    # ports on met2 at the sides
    edge = top.dbbox()
    canvas.box("met2", top_x - VIA_PAD, top_y - TRACK / 2, edge.right, top_y + TRACK / 2)
    canvas.box("met2", edge.left, tab_y - TRACK / 2, tab_x + VIA_PAD, tab_y + TRACK / 2)
    canvas.text("top", top_x, top_y, "label2")
    canvas.text("vss", tab_x, tab_y, "label2")
    pins = {"top": Pin(snap(edge.right), top_y, 1), "vss": Pin(snap(edge.left), tab_y, -1)}

    OUT.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT / f"{name}.gds"))
    box = top.dbbox()
    return Drawn(box.width(), box.height(), [], pins)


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
# Matching report
# ------------------------------------------------------------------------------
# A unit is its diffusion box (x0, y0, x1, y1) with its gate area. Its gates
# sit symmetrically along the strip, so the box centre is the centre of its
# gate area. The centroid of a half is the gate-area weighted mean of those
# centres, and the n-well distance is taken from the diffusion box.

OTA_PAIRS = [(("m1a",), ("m1b",)), (("m2a",), ("m2b",)), (("mt1",), ("mt2",)),
             (("mda",), ("mdb",)), (("mda",), ("mno",)), (("mdb",), ("mnc",)),
             (("mpd",), ("mpo",))]

MATCHED = {
    "ota":    OTA_PAIRS,
    "ota_f0": OTA_PAIRS,
    "bias":   [(("mrba", "mrbb", "mrc", "mrl"), ("mb0", "mb1", "mb2", "mb3", "mb4a", "mb4b"))],
    "buffer": [],
}


def centroid(units):
    area = sum(weight for _, weight in units)
    if not units or area <= 0:
        raise ValueError("a half without gate area has no centroid")
    x = sum((box[0] + box[2]) / 2 * weight for box, weight in units) / area
    y = sum((box[1] + box[3]) / 2 * weight for box, weight in units) / area
    return x, y


def well_distance(box, well):
    """Distance from a diffusion box to the nearest n-well edge, from inside or outside."""
    x0, y0, x1, y1 = box
    left, bottom, right, top = well
    if x0 >= left and x1 <= right and y0 >= bottom and y1 <= top:
        return min(x0 - left, right - x1, y0 - bottom, top - y1)
    dx = max(left - x1, x0 - right, 0.0)
    dy = max(bottom - y1, y0 - top, 0.0)
    if dx == 0 and dy == 0:
        raise ValueError(f"diffusion {box} crosses the n-well edge")
    return math.hypot(dx, dy)


def matching(placed, pairs, well):
    """Label, centroid distance and least n-well distance of every matched pair."""
    table = []
    for names in pairs:
        halves = []
        for half in names:
            if not all(placed.get(name) for name in half):
                raise ValueError(f"{' '.join(half)}: not drawn")
            halves.append([unit for name in half for unit in placed[name]])
        (xa, ya), (xb, yb) = (centroid(half) for half in halves)
        nearest = min(well_distance(box, well) for half in halves for box, _ in half)
        label = "/".join(" ".join(half) for half in names)
        table.append((label, math.hypot(xa - xb, ya - yb), nearest))
    return table


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    drawn = {name: draw_cell(name, cells.CELLS[name]) for name in cells.DRAWN}
    drawn["intcap"] = draw_intcap()
    for name, (width, height, table, _) in drawn.items():
        print(f"{name:8s} {width:7.2f} x {height:7.2f} um  {width * height:8.0f} um2")
        if table:
            print(f"  {'pair':16s} {'centroids apart':>16s} {'to n-well':>10s}")
        for label, distance, nearest in table:
            print(f"  {label:16s} {distance:13.2f} um {nearest:7.2f} um")


if __name__ == "__main__":
    main()
