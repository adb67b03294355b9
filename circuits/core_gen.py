#!/usr/bin/env python3
# ==============================================================================
# core_gen.py    Types out the netlists of the drawn transistor cells
# ==============================================================================
"""The drawn core (ota, ota_f0, the bias bank and the buffer) shares one hand-written
description, below. This script expands its series stacks into SPICE lines,
and layout/core.py draws the same legs, so edit the description and run
`python3 circuits/core_gen.py` rather than the generated files."""

import pathlib
from typing import NamedTuple

HERE = pathlib.Path(__file__).resolve().parent

PFET = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"

DIFFUSION_UM = 0.29


class Leg(NamedTuple):
    """A series stack of equal segments, drawn as `units` diffusion strips."""
    name:     str
    model:    str
    drain:    str
    gate:     str
    source:   str
    body:     str
    width:    float          # um
    length:   float          # um, one segment
    segments: int
    units:    int
    reason:   str


# ------------------------------------------------------------------------------
# Description (hand-written)
# ------------------------------------------------------------------------------
# A leg of n segments is one long device of length n * L, built as a series
# stack because the models stop at L = 20 um. Its units are the strips that
# the layout interdigitates or folds.

TAIL    = dict(model=PFET, width=1.68, length=18.15, segments=8)
INPUT   = dict(model=PLVT, width=1.50, length=20.00)
NMIRROR = dict(model=NLVT, width=2.40, length=11.18)   # W/L 4 times that of IC 9
PMIRROR = dict(model=PFET, width=0.76, length=19.09)

DIFFUSOR_WIDTH    = 0.75
DIFFUSOR_SEGMENTS = 12


def input_stage():
    return [
        Leg("mt1", drain="s1", gate="vbp", source="vdd", body="vdd", units=1, **TAIL,
            reason="tail unit, IC 4.5 at 25 nA, 244 um2, widened for headroom at 1.7 V"),
        Leg("mt2", drain="s2", gate="vbp", source="vdd", body="vdd", units=1, **TAIL,
            reason="tail unit, matched to mt1 and the bias diode"),
        Leg("m1a", drain="da", gate="inp", source="s1", body="vdd", segments=4, units=2, **INPUT,
            reason="input, IC 3.4 at 25 nA, 120 um2 for 1.4 mV sigma"),
        Leg("m1b", drain="db", gate="inn", source="s2", body="vdd", segments=4, units=2, **INPUT,
            reason="input, matched to m1a"),
        Leg("m2a", PLVT, "s2", "inp", "s1", "vdd", DIFFUSOR_WIDTH, INPUT["length"],
            DIFFUSOR_SEGMENTS, 2,
            "diffusor across the sources, S1/S2 = 6 for the widest range at a 5 % peak"),
        Leg("m2b", PLVT, "s2", "inn", "s1", "vdd", DIFFUSOR_WIDTH, INPUT["length"],
            DIFFUSOR_SEGMENTS, 2,
            "diffusor, idle at balance, so its VT mismatch adds no offset"),
        Leg("mda", drain="da", gate="da", source="vss", body="vss", segments=14, units=14, **NMIRROR,
            reason="diode a, 14 units of 1 segment, IC 2.3, 376 um2: low IC leaves mnc in "
                   "saturation at 1.8 times the current at 1.7 V, the area holds the offset"),
        Leg("mdb", drain="db", gate="db", source="vss", body="vss", segments=14, units=14, **NMIRROR,
            reason="diode b, same units as diode a"),
        Leg("mnc", drain="c", gate="db", source="vss", body="vss", segments=14, units=14, **NMIRROR,
            reason="mirror of diode b, 1:1 into the PMOS diode"),
        Leg("mpd", drain="c", gate="c", source="vdd", body="vdd", segments=7, units=7, **PMIRROR,
            reason="PMOS diode, 7 units, IC 9, 102 um2, standard VT: an lvt diode gave mnc "
                   "more room but raised the offset"),
    ]


def output_stage(units):
    ratio = f"7:{units}"
    return [
        Leg("mpo", drain="out", gate="c", source="vdd", body="vdd", segments=units, units=units,
            **PMIRROR, reason=f"PMOS output, {units} units, ratio {ratio}"),
        Leg("mno", drain="out", gate="da", source="vss", body="vss", segments=2 * units,
            units=2 * units, **NMIRROR,
            reason=f"NMOS output from diode a, {2 * units} units of 1 segment, ratio {ratio}"),
    ]


# The trim sits on the diode side. The diode is a base of 21 LSB that is
# always on and five binary units of 1 to 16 LSB, each on while its bit is
# low. A tail unit is 9 LSB, so I_tail = IREF * 9 / (52 - code): 0.673 to
# 1.667 times the nominal 9/35 at code 17, in steps of 1/(52 - code), which
# are largest (4.8 %) at the top, where f0 rises slowest with the current.
# One strip is a tail unit with 9 segments in place of 8, so 8 LSB, with
# the tail's width: strips half as wide carried a third more current per
# W/L, which moved the nominal current by a quarter.
STRIP = dict(model=PFET, width=TAIL["width"], length=TAIL["length"], segments=9)
SWITCH_P = dict(model=PFET, width=2.00, length=1.00, segments=1, units=1)
SWITCH_N = dict(model=NFET, width=0.42, length=1.00, segments=1, units=1)
TRIM_BITS = 5
NOMINAL_CODE = 17
STRIP_LSB = 8


def diode(name, source, strips, reason):
    """A diode leg of one strip, or of strips in series."""
    return Leg(name, STRIP["model"], "iref", "iref", source, "vdd", STRIP["width"],
               STRIP["length"], STRIP["segments"] * strips, strips, reason)


def diode_legs(prefix, source, weight, what):
    """Legs of weight LSB: a stack of strips below a strip's weight, else strips in parallel."""
    if weight < STRIP_LSB:
        count = STRIP_LSB // weight
        return [diode(prefix, source, count, f"{what}: {weight} LSB, {count} strips in series")]
    count = weight // STRIP_LSB
    if count == 1:
        return [diode(prefix, source, 1, f"{what}: {weight} LSB, one strip")]
    return [diode(f"{prefix}{chr(97 + k)}", source, 1,
                  f"{what}: {weight} LSB as {count} strips in parallel") for k in range(count)]


def bias_bank():
    legs = (diode_legs("mrb", "vdd", 16, "base, IC 4.6 at the nominal code like the tails")
            + diode_legs("mrc", "vdd", 4, "base")
            + diode_legs("mrl", "vdd", 1, "base, 21 LSB in all"))
    for bit in range(TRIM_BITS):
        node = f"s{bit}"
        legs += diode_legs(f"mb{bit}", node, 2 ** bit, f"bit {bit}")
        legs.append(Leg(f"mp{bit}", drain=node, gate=f"trim{bit}", source="vdd", body="vdd",
                        reason=f"bit {bit} on while trim{bit} is low, wide so its drop is negligible",
                        **SWITCH_P))
        legs.append(Leg(f"mn{bit}", drain=node, gate=f"trim{bit}", source="vss", body="vss",
                        reason=f"holds s{bit} at VSS while trim{bit} is high, so the unit is off "
                               "and no node floats", **SWITCH_N))
    legs += [Leg(f"md{k}", STRIP["model"], "vdd", "vdd", "vdd", "vdd", STRIP["width"],
                 STRIP["length"], STRIP["segments"], 1, "end dummy, off, every node on vdd")
             for k in (1, 2)]
    return legs


def follower():
    return [
        Leg("ms", drain="out", gate="vbp", source="vdd", body="vdd", units=1, **TAIL,
            reason="current source, one tail unit, 25 nA from VBP"),
        Leg("mf", PLVT, "vss", "in", "out", "out", 4.0, 1.0, 1, 1,
            "follower, own n-well tied to OUT, so no body effect on the gain"),
    ]


class Cell(NamedTuple):
    title: str
    ports: str
    legs:  list


# Every cell here is drawn, so its wiring comes from the extracted layout and
# the schematic carries no estimated wire loads, which LVS would refuse.
CELLS = {
    "ota":    Cell("Linearized OTA, output ratio 1:1", "inp inn out vbp vdd vss",
                   input_stage() + output_stage(7)),
    "ota_f0": Cell("Linearized OTA, output ratio 7:5", "inp inn out vbp vdd vss",
                   input_stage() + output_stage(5)),
    "bias":   Cell("Reference diode dividing IREF into tail units, with a five-bit trim",
                   "iref trim0 trim1 trim2 trim3 trim4 vdd vss", bias_bank()),
    "buffer": Cell("PMOS source follower for the next stage", "in out vbp vdd vss",
                   follower()),
}


# ------------------------------------------------------------------------------
# Expansion
# ------------------------------------------------------------------------------

# The kit sets scale = 1u, so areas are in um2 and perimeters in um, and a
# p or u suffix would shrink them to nothing.
def junctions(width):
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def nodes(leg):
    # A dummy, whose drain, gate and source share a net, has every node on it.
    inner = [leg.drain] * (leg.segments - 1) if leg.drain == leg.gate == leg.source else \
        [f"{leg.name}_{k}" for k in range(1, leg.segments)]
    return [leg.drain] + inner + [leg.source]


def stack(leg):
    points = nodes(leg)
    lines = [f"* {leg.name}: {leg.reason}"]
    for k in range(leg.segments):
        lines.append(f"x{leg.name}_{k + 1} {points[k]} {leg.gate} {points[k + 1]} {leg.body} "
                     f"{leg.model} w={leg.width:g} l={leg.length:g} {junctions(leg.width)}")
    return lines


def netlist(name, cell):
    rule = "* " + "=" * 78
    lines = [rule, f"* {name}.spice    {cell.title}", rule,
             "* Generated by core_gen.py from its hand-written description.", "",
             f".subckt {name} {cell.ports}", ""]
    for leg in cell.legs:
        lines += stack(leg)
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def main():
    for name, cell in CELLS.items():
        (HERE / f"{name}.spice").write_text(netlist(name, cell))


if __name__ == "__main__":
    main()
