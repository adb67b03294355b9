#!/usr/bin/env python3
# ==============================================================================
# core.py    Drawn core of ota, ota_f0 and bias
# ==============================================================================
"""Every leg of the drawn cells of ciegm/cells.py is drawn as its units, one horizontal
diffusion strip per unit, crossed by the gates of its series segments. Strips
sit in rows, each row with a channel of met2 tracks below it. Nets that leave
a row run up and down in met1 columns outside the guard rings, left or right
as their pins lie, and a net that follows the supply runs over the edge of
the n-well instead. Strip ends on the supply or the ground drop in li1 to the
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


def row(strips, slot=0.0):
    """Strips left to right. Given a slot, each strip is centred in a slot of
    that width, so an array keeps its pitch where its units differ in length."""
    places, x = [], 0.0
    for k, strip in enumerate(strips):
        if k:
            step = -END if abuts(strips[k - 1], strip) else STRIP_SPACE
            x = snap(x + max(slot, strips[k - 1].span) + step)
        places.append(snap(x + max(slot - strip.span, 0.0) / 2))
    return Row(strips, places, snap(x + max(slot, strips[-1].span)))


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
    pitch = max(strip.span for strips in grid for strip in strips) + STRIP_SPACE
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
    slot = max(strip.span for group in groups for strip in group)
    rows = -(-sum(len(group) for group in groups) // columns)
    weight = (slot + STRIP_SPACE) / ROW_PITCH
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
    return [row([end] + strips + [end], slot) for strips in grid]


# ------------------------------------------------------------------------------
# Placement of each cell
# ------------------------------------------------------------------------------
# A plan gives the regions of a cell from the top: n-well islands on their
# own nets, the n-well at the supply and the substrate, which must be the
# lowest. Rows of one group share a channel height, across regions too.

class Region(NamedTuple):
    well:   str     # net of its taps: the ground, the supply or an island's body
    groups: dict    # group name -> rows, top down


class Plan(NamedTuple):
    regions:   list
    sides:     dict     # net -> side of its column, -1 left, 1 right
    over_well: tuple = ()


# The inputs and diffusors keep the column m1a m1b m1b m1a over m2b m2a m2a
# m2b, each row in an n-well island of its own on its side's source, so
# every unit sees the same well edges. The tails form a column between dummy rows.
# The four NMOS mirror stacks share one centroid, with a dummy row on both
# sides of their array, and the PMOS diode and output share another, with a
# dummy row below. The cascodes of each mirror form a row between dummies at
# the facing edges of the n-well and the substrate, with the drain of mkc
# under that of mqd. Node c follows the supply, so it rises straight from
# mkc to mqd and takes its column over the n-well's edge, on the side away
# from OUT.

def ota_plan(legs, supply, ground):
    m1a, m1b, m2a, m2b = (units(legs[name]) for name in ("m1a", "m1b", "m2a", "m2b"))
    inputs = [m1a[0], m1b[0], m1b[1], m1a[1], flipped(m2b[0]), flipped(m2a[0]), m2a[1], m2b[1]]
    islands = [Region(legs[unit.leg].body, {"input": [row([unit])]}) for unit in inputs]
    tails = column([flipped(unit) for unit in units(legs["mt1"]) + units(legs["mt2"])],
                   ends=(supply, supply))

    # Both sources leave on the right, as the ends of the tails and of most
    # input units lie, so that they load VBP and the inputs alike. OUT leaves
    # on the left, which the channel macro turns to its middle.
    s1, s2 = legs["m1a"].body, legs["m1b"].body
    sides = {"out": -1, "c": 1, s1: 1, s2: 1}
    nmirror = common_centroid([units(legs[name]) for name in ("mda", "mdb", "mnc", "mno")], 7,
                              ground, sides)
    pmirror = common_centroid([units(legs["mpd"]), units(legs["mpo"])], 5, supply, sides,
                              guard=(False, True))
    (mqd,), (mqo,), (mkb,), (mkc,) = (units(legs[name]) for name in ("mqd", "mqo", "mkb", "mkc"))
    pcascode = row([dummy(mqo, supply), mqo, mqd, dummy(mqd, supply)])
    ncascode = row([dummy(mkb, ground), mkb, mkc, dummy(mkc, ground)])
    return Plan(islands + [Region(supply, {"tails": tails, "pmirror": pmirror,
                                           "pcascode": [pcascode]}),
                           Region(ground, {"ncascode": [ncascode], "nmirror": nmirror})],
                sides, ("c",))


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
    diode = column(diodes, ends=(legs["md1"].drain, legs["md2"].drain))
    return Plan([Region(supply, {"diode": diode, "switches": [row(switches)]}),
                 Region(ground, {"pulls": [row(pulls)]})],
                {f"trim{bit}": 1 for bit in range(5)})


# The follower sits below the current source in an n-well island of its
# own, whose ring is on its body, OUT.
def buffer_plan(legs, supply, ground):
    source = column(units(legs["ms"]), ends=(supply, supply))
    return Plan([Region(supply, {"source": source}),
                 Region(legs["mf"].body, {"follower": [row(units(legs["mf"]))]})], {})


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
    for part, height in zip(parts, heights):
        y += RING + TAP_CLEAR
        bases.append(snap(y))
        y = y + height + max(strip.width for strip in part.strips) + POLY_CAP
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
    plan = PLANS[name](legs, supply, ground)
    if any(region.well == ground for region in plan.regions[:-1]):
        raise ValueError(f"{name}: the substrate must be the lowest region")

    # rows bottom up, with the region and group of each
    regions = plan.regions[::-1]
    parts, region_of, group_of = [], [], []
    for index, region in enumerate(regions):
        for group, rows in reversed(region.groups.items()):
            for part in rows[::-1]:
                parts.append(part)
                region_of.append(index)
                group_of.append(group)
    members = [[k for k, index in enumerate(region_of) if index == region]
               for region in range(len(regions))]
    width = max(part.width for part in parts)
    shifts = [snap((width - part.width) / 2) for part in parts]
    taps = [regions[index].well for index in region_of]
    island = [tap not in (supply, ground) for tap in taps]

    # The ring of an island keeps to its own rows, so its well adds little
    # junction capacitance to its net.
    extents = []
    for index, region in enumerate(regions):
        spans = [(0.0, width)] if region.well == supply else \
            [(shifts[k], shifts[k] + parts[k].width) for k in members[index]]
        extents.append((min(low for low, _ in spans) - RING_CLEAR - RING,
                        max(high for _, high in spans) + RING_CLEAR + RING))

    # Nets of each row. Pins of an island row on its body are kept, because
    # they carry the body out to the rest of the net.
    pins = [pins_of(part, shift, None if island[k] else tap)
            for k, (part, shift, tap) in enumerate(zip(parts, shifts, taps))]

    # A net kept over the n-well leaves the top row of the substrate by a
    # riser to its nearest pin in the row above, in place of a track over the
    # substrate. The plans put the two pins one above the other, and a riser
    # jogs across the gap below the n-well only where they are not.
    risers = []
    for k in range(len(parts) - 1):
        if taps[k] != ground or taps[k + 1] == ground:
            continue
        for pin in [pin for pin in pins[k] if pin[0] in plan.over_well]:
            above = [other for other in pins[k + 1] if other[0] == pin[0]]
            if not above:
                raise ValueError(f"{name}: {pin[0]} has no pin in the row above its own")
            risers.append((k, pin, min(above, key=lambda other: abs(other[1] - pin[1]))))
            pins[k].remove(pin)

    rows_of = {}
    for k, row_pins in enumerate(pins):
        for net, _, _ in row_pins:
            rows_of.setdefault(net, set()).add(k)

    # Nets that leave their row go to a column on the side that the plan
    # chose, or else on the side nearer their pins.
    spines = [net for net in ports if net not in (supply, ground)]
    spines += [net for net in rows_of if len(rows_of[net]) > 1
               and net not in spines and net not in (supply, ground)]
    side = {supply: -1, ground: 1}
    for net in spines:
        xs = [px for row_pins in pins for other, px, _ in row_pins if other == net]
        side[net] = plan.sides.get(net, -1 if sum(xs) / len(xs) < width / 2 else 1)

    # An island whose strips have no end on its body is tied by a pin on its
    # ring, on the side of the body's column and level with the tap bar of
    # its lowest row (y None).
    for index, region in enumerate(regions):
        first = members[index][0]
        ends = {net for k in members[index] for strip in parts[k].strips
                for net in (strip.left, strip.right)}
        if island[first] and region.well not in ends:
            direction = side.get(region.well, -1)
            x = extents[index][0 if direction < 0 else 1] - direction * RING / 2
            pins[first].append((region.well, snap(x), None))
            rows_of.setdefault(region.well, set()).add(first)

    # tracks of each row, shared by nets whose spans do not overlap
    tracks = []
    for row_pins in pins:
        spans = {}
        for net in tracked(row_pins, rows_of, supply, ground, ports):
            xs = [px for other, px, _ in row_pins if other == net]
            low, high = min(xs), max(xs)
            spans[net] = {-1: (-math.inf, high), 1: (low, math.inf)}.get(side.get(net), (low, high))
        tracks.append(lanes(spans, TRACK_PITCH))

    most = {}
    for k, group in enumerate(group_of):
        most[group] = max(most.get(group, 0), max(tracks[k].values(), default=-1) + 1)
    heights = [channel_height(most[group]) for group in group_of]

    # Rows region by region upwards. The ring of an island takes the tap bar
    # of its lowest row as its bottom side.
    bases, rings, below = [], [], 0.0
    for index, region in enumerate(regions):
        clear = 0.0 if island[members[index][0]] else RING + RING_CLEAR
        if not index:
            start = 0.0
        elif regions[index - 1].well == ground:
            start = snap(below + WELL_CLEAR + WELL_MARGIN + clear)
        else:
            start = snap(below + WELL_SPACE + WELL_MARGIN + clear)
        region_bases, region_top = stack_rows([parts[k] for k in members[index]],
                                              [heights[k] for k in members[index]], start)
        bases += region_bases
        if region.well == ground:
            rings.append(None)
            below = region_top
            continue
        left, right = extents[index]
        rings.append((left, start - clear, right, region_top + RING_CLEAR + RING))
        below = rings[-1][3] + WELL_MARGIN
    diff_ys = [base + height for base, height in zip(bases, heights)]

    track_ys = {}
    for base, row_tracks in zip(bases, tracks):
        for net, lane in row_tracks.items():
            track_ys.setdefault(net, []).append(snap(base + (lane + 0.5) * TRACK_PITCH))

    # Columns of nets kept over the n-well run between its ring and its edge,
    # which moves out to cover them.
    home = next(index for index, region in enumerate(regions) if region.well == supply)
    nring = rings[home]
    inner = [net for net in plan.over_well if net in spines]
    for net in inner:
        if any(taps[k] != supply for k in rows_of[net]):
            raise ValueError(f"{name}: {net} has pins outside the n-well at {supply}")
    spine_x = {}
    for direction, edge in ((-1, nring[0]), (1, nring[2])):
        spans = {net: (min(track_ys[net]), max(track_ys[net]))
                 for net in inner if side[net] == direction}
        for net, lane in lanes(spans, TRACK_PITCH).items():
            spine_x[net] = snap(edge + direction * (WELL_MARGIN + TRACK / 2 + lane * SPINE_PITCH))
    well_of = {index: (box[0] - WELL_MARGIN, box[1] - WELL_MARGIN,
                       box[2] + WELL_MARGIN, box[3] + WELL_MARGIN)
               for index, box in enumerate(rings) if box}
    for net in inner:
        left, bottom, right, upper = well_of[home]
        well_of[home] = (min(left, spine_x[net] - TRACK / 2 - WELL_MARGIN), bottom,
                         max(right, spine_x[net] + TRACK / 2 + WELL_MARGIN), upper)
    wells = list(well_of.values())

    # wells, guard rings and tap bars
    bottom = -RING_CLEAR if regions[0].well == ground else wells[0][1] - RING_CLEAR
    pring = (min(well[0] for well in wells) - RING_CLEAR - RING, bottom - RING,
             max(well[2] for well in wells) + RING_CLEAR + RING,
             max(well[3] for well in wells) + RING_CLEAR + RING)
    for well in wells:
        canvas.box("nwell", *well)
    for box in rings:
        if box:
            ring(canvas, *box, "nsdm")
    ring(canvas, *pring, "psdm")
    for k, base in enumerate(bases):
        box = rings[region_of[k]]
        if island[k] and k == members[region_of[k]][0]:
            continue
        if box:
            tap_bar(canvas, box[0] + RING, base - TAP_CLEAR - RING, box[2] - RING,
                    base - TAP_CLEAR, "nsdm")
        else:
            tap_bar(canvas, pring[0] + RING, base - TAP_CLEAR - RING, pring[2] - RING,
                    base - TAP_CLEAR, "psdm")
    supply_x = snap(nring[0] + RING / 2)
    ground_x = snap(pring[2] - RING / 2)
    rail(canvas, supply_x, nring[1], nring[3], supply)
    rail(canvas, ground_x, pring[1], pring[3], ground)

    # Other columns lie outside the p-tap ring, shared by nets whose tracks
    # lie apart in height.
    for direction, edge in ((-1, pring[0]), (1, pring[2])):
        spans = {net: (min(track_ys[net]), max(track_ys[net]))
                 for net in spines if side[net] == direction and net not in inner}
        for net, lane in lanes(spans, TRACK_PITCH).items():
            spine_x[net] = snap(edge + direction * (RING_CLEAR + TRACK / 2 + lane * SPINE_PITCH))

    # strips, stubs and tracks
    placed = {}
    for part, base, diff_y, shift, tap, row_pins, row_tracks in zip(
            parts, bases, diff_ys, shifts, taps, pins, tracks):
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
                py = snap(base - TAP_CLEAR - RING / 2 if py is None else py + diff_y)
                canvas.mcon(px, py)
                canvas.box("met1", px - STUB / 2, min(track_y - VIA_PAD, py - CUT / 2 - STUB_OVER),
                           px + STUB / 2, max(track_y + VIA_PAD, py + CUT / 2 + STUB_OVER))
                canvas.via(px, track_y)
                xs.append(px)
            target = {supply: supply_x, ground: ground_x}.get(net, spine_x.get(net))
            if target is not None:
                canvas.via(target, track_y)
                xs.append(target)
            canvas.box("met2", min(xs) - VIA_PAD, track_y - TRACK / 2,
                       max(xs) + VIA_PAD, track_y + TRACK / 2)

    for k, (_, x, low), (_, upper_x, high) in risers:
        low, high = snap(low + diff_ys[k]), snap(high + diff_ys[k + 1])
        jog = snap((diff_ys[k] + max(strip.width for strip in parts[k].strips) + POLY_CAP
                    + well_of[home][1]) / 2)
        canvas.mcon(x, low)
        canvas.box("met1", x - STUB / 2, low - CUT / 2 - STUB_OVER, x + STUB / 2, jog + STUB / 2)
        canvas.box("met1", min(x, upper_x) - STUB / 2, jog - STUB / 2,
                   max(x, upper_x) + STUB / 2, jog + STUB / 2)
        canvas.box("met1", upper_x - STUB / 2, jog - STUB / 2, upper_x + STUB / 2, high)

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
    return Drawn(box.width(), box.height(), matching(placed, MATCHED[name], wells), pins)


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
# their top plates strapped in met4, and RES_SEGMENTS res_high_po segments in a
# serpentine below them. The first segment's free head is TOP, and the last
# one's rises in a via stack to the top plates, 3 um clear of the bottom
# plate. A p-tap bar under the segments is their body and VSS, and a met3 tab
# of the bottom plate drops onto it.

MIM_UNITS     = 15
MIM_COLUMNS   = 5
MIM_SIDE      = 31.15
MIM_SPACE     = 0.84    # capm.2a
MIM_BOTTOM    = 0.20    # met3 past capm
MIM_TOP       = 0.195   # met4 inside capm
MIM_VIA       = 0.20
MIM_VIA_PITCH = 0.40
MIM_VIA_EDGE  = 0.39    # capm edge to the first via3
MIM_STRAP     = 4.00    # met4 between top plates

RES_SEGMENTS  = 7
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
             (("mkb",), ("mkc",)), (("mpd",), ("mpo",)), (("mqd",), ("mqo",))]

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


def own_well_distance(box, wells):
    """Distance from a diffusion box to the edge of the n-well around it, or
    to the nearest n-well from outside them all."""
    for left, bottom, right, top in wells:
        if box[0] >= left and box[2] <= right and box[1] >= bottom and box[3] <= top:
            return well_distance(box, (left, bottom, right, top))
    return min(well_distance(box, well) for well in wells)


def matching(placed, pairs, wells):
    """Label, centroid distance and least n-well distance of every matched pair."""
    table = []
    for names in pairs:
        halves = []
        for half in names:
            if not all(placed.get(name) for name in half):
                raise ValueError(f"{' '.join(half)}: not drawn")
            halves.append([unit for name in half for unit in placed[name]])
        (xa, ya), (xb, yb) = (centroid(half) for half in halves)
        nearest = min(own_well_distance(box, wells) for half in halves for box, _ in half)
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
