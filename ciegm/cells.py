# ==============================================================================
# cells.py    Hand-written description of the transistor cells
# ==============================================================================
"""The transistor cells of the bank (the OTAs of each channel, the bias bank
and the buffer) share one description, below. ciegm.netlists types it out as
circuits/CELL.spice and layout/core.py draws the same legs, so edit the
description and run `python3 -m ciegm.netlists` rather than the typed-out
files."""

from typing import NamedTuple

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

# The cascodes of mnc and mpo take their bias from the mirrors themselves.
# mkc shares the gate of mnc at 78 times its W/L (ch0), so mnc sits about
# 6 UT into saturation below it, and mqd and mqo are lvt devices on node c,
# whose VSG is lower than that of mpd by about 0.7 V at tt, so mpd keeps its
# drain voltage without lowering node c.
CASCODE_N = dict(model=NLVT, width=4.80, length=4.00, segments=1, units=1)
CASCODE_P = dict(model=PLVT, width=1.00, length=4.00, segments=1, units=1)

DIFFUSOR_WIDTH    = 0.75
DIFFUSOR_SEGMENTS = 12

# Segment factor of each channel. The lower channels' tails, input pair and
# diffusors take this many times ch0's segments at the same width, so their
# current falls by the factor at the same inversion coefficient, K and
# linear range. The mirrors mostly keep ch0's sizes, so their IC falls
# instead, because mirrors scaled by segments would put their poles 4 and 16
# times lower while f0 falls 2 and 4 times. Their NMOS mirrors, and ch2's
# PMOS mirrors, take twice ch0's segments, for the offset (MIRROR_SEGMENTS
# below).
SCALE = {"ch0": 1, "ch1": 2, "ch2": 4}
TAIL_NA = 100.0 * 9 / 35       # ch0's tail at the nominal code and 100 nA of IREF


def input_stage(channel="ch0"):
    scale = SCALE[channel]
    if scale == 1:
        return [
            Leg("mt1", drain="s1", gate="vbp", source="vdd", body="vdd", units=1, **TAIL,
                reason="tail unit, IC 4.5 at 25 nA, 244 um2, widened for headroom at 1.7 V"),
            Leg("mt2", drain="s2", gate="vbp", source="vdd", body="vdd", units=1, **TAIL,
                reason="tail unit, matched to mt1 and the bias diode"),
            Leg("m1a", drain="da", gate="inp", source="s1", body="s1", segments=4, units=2, **INPUT,
                reason="input, IC 3.4 at 25 nA, 120 um2 for 1.4 mV sigma, n-well on s1 so that "
                       "no gate capacitance reaches VDD"),
            Leg("m1b", drain="db", gate="inn", source="s2", body="s2", segments=4, units=2, **INPUT,
                reason="input, matched to m1a"),
            Leg("m2a", PLVT, "s2", "inp", "s1", "s1", DIFFUSOR_WIDTH, INPUT["length"],
                DIFFUSOR_SEGMENTS, 2,
                "diffusor across the sources, S1/S2 = 6, Gm within 10 % over 650 mVpp at every corner"),
            Leg("m2b", PLVT, "s2", "inn", "s1", "s2", DIFFUSOR_WIDTH, INPUT["length"],
                DIFFUSOR_SEGMENTS, 2,
                "diffusor, idle at balance, so its VT mismatch adds no offset"),
        ] + mirrors(channel)
    current = TAIL_NA / scale
    tail = dict(TAIL, segments=TAIL["segments"] * scale)
    return [
        Leg("mt1", drain="s1", gate="vbp", source="vdd", body="vdd", units=scale, **tail,
            reason=f"tail unit, {scale} times ch0's segments from the same VBP, so "
                   f"{current:.1f} nA at ch0's IC 4.5, {244 * scale} um2"),
        Leg("mt2", drain="s2", gate="vbp", source="vdd", body="vdd", units=scale, **tail,
            reason="tail unit, matched to mt1"),
        Leg("m1a", drain="da", gate="inp", source="s1", body="s1", segments=4 * scale,
            units=2 * scale, **INPUT,
            reason=f"input, IC 3.4 at {current:.1f} nA, {120 * scale} um2, so its offset "
                   f"share falls by the square root of {scale}"),
        Leg("m1b", drain="db", gate="inn", source="s2", body="s2", segments=4 * scale,
            units=2 * scale, **INPUT, reason="input, matched to m1a"),
        Leg("m2a", PLVT, "s2", "inp", "s1", "s1", DIFFUSOR_WIDTH, INPUT["length"],
            DIFFUSOR_SEGMENTS * scale, 2 * scale,
            "diffusor, S1/S2 = 6 as in ch0, so the same linear range"),
        Leg("m2b", PLVT, "s2", "inn", "s1", "s2", DIFFUSOR_WIDTH, INPUT["length"],
            DIFFUSOR_SEGMENTS * scale, 2 * scale,
            "diffusor, idle at balance, so its VT mismatch adds no offset"),
    ] + mirrors(channel)


# Series segments of the NMOS and PMOS mirrors over ch0's. The lower
# channels' NMOS mirrors take twice ch0's segments: at ch0's size their IC
# fell to 1.15 and 0.58, and their share of the offset put 3 sigma of
# ota_f0_ch1 at 15.1 mV and of ota_ch2 at 17.3 mV (doc/notes/bank-offset.md).
# ch2's PMOS mirrors take twice the segments too: at ch0's size and a
# quarter of its current they gave ota_f0_ch2 -13.03 mV at 3 sigma of 100
# samples once the mirrors were cascoded (doc/notes/bank-offset.md).
MIRROR_SEGMENTS = {"ch0": (1, 1), "ch1": (2, 1), "ch2": (2, 2)}


def mirrors(channel):
    scale = SCALE[channel]
    nmos, pmos_factor = MIRROR_SEGMENTS[channel]
    if scale == 1:
        diode = ("diode a, 14 units of 1 segment, IC 2.3, 376 um2: low IC leaves mnc in "
                 "saturation at 1.8 times the current at 1.7 V, the area holds the offset")
        pmos = ("PMOS diode, 7 units, IC 9, 102 um2, standard VT: an lvt diode gave mnc "
                "more room but raised the offset")
    else:
        if nmos == 1:
            diode = (f"diode a, ch0's size at 1/{scale} of its current, so IC {2.3 / scale:.2g} "
                     "and a pole that falls less than f0")
        else:
            diode = (f"diode a, {nmos} times ch0's segments at 1/{scale} of its current, IC "
                     f"{2.3 * nmos / scale:.2g} and {376 * nmos} um2, for the offset")
        pmos = (f"PMOS diode, ch0's size, IC {9 / scale:.2g} at 1/{scale} of ch0's current"
                if pmos_factor == 1 else
                f"PMOS diode, {pmos_factor} times ch0's segments, IC {9 * pmos_factor / scale:.2g} "
                f"at 1/{scale} of ch0's current, for the offset")
    return [
        Leg("mda", drain="da", gate="da", source="vss", body="vss", segments=14 * nmos, units=14,
            **NMIRROR, reason=diode),
        Leg("mkb", drain="db", gate="db", source="kb", body="vss", **CASCODE_N,
            reason="cascode of diode b, sized as mkc, so mdb and mnc see one drain voltage"),
        Leg("mdb", drain="kb", gate="db", source="vss", body="vss", segments=14 * nmos, units=14,
            **NMIRROR, reason="diode b, same units as diode a"),
        Leg("mkc", drain="c", gate="db", source="kc", body="vss", **CASCODE_N,
            reason="self-biased cascode of mnc, whose drain c follows VDD: without it the "
                   "output conductance of mnc let 0.47 nA/V of supply into the PMOS diode"),
        Leg("mnc", drain="kc", gate="db", source="vss", body="vss", segments=14 * nmos, units=14,
            **NMIRROR, reason="mirror of diode b, 1:1 into the PMOS diode"),
        Leg("mqd", drain="c", gate="c", source="qd", body="vdd", **CASCODE_P,
            reason="lvt cascode of the PMOS diode, so mpd and mpo see one drain voltage"),
        Leg("mpd", drain="qd", gate="c", source="vdd", body="vdd", segments=7 * pmos_factor, units=7,
            **PMIRROR, reason=pmos),
    ]


def output_stage(units, channel="ch0"):
    nmos, pmos = MIRROR_SEGMENTS[channel]
    ratio = f"7:{units}"
    cascode = dict(CASCODE_P, width=round(CASCODE_P["width"] * 7 / units, 2))
    return [
        Leg("mqo", drain="out", gate="c", source="qo", body="vdd", **cascode,
            reason=f"lvt cascode of the PMOS output at {7 / units:.2g} times the width of mqd"),
        Leg("mpo", drain="qo", gate="c", source="vdd", body="vdd", segments=units * pmos,
            units=units, model=PMIRROR["model"], width=PMIRROR["width"],
            length=output_segment(units, channel),
            reason=f"PMOS output, {units} units, ratio {ratio}"),
        Leg("mno", drain="out", gate="da", source="vss", body="vss", segments=2 * units * nmos,
            units=2 * units, **NMIRROR,
            reason=f"NMOS output from diode a, {2 * units} units of {nmos} segment"
                   f"{'s' if nmos > 1 else ''}, ratio {ratio}"),
    ]


# A series stack of the standard PMOS does not scale exactly with its
# segment count: at ch0's current 5 segments against 7 passed 1.4085 times
# the current in place of 1.4, at every corner and drain voltage, and gave
# ota_f0 a systematic offset of 1.8 mV. The output segments of the 7:5
# mirror are lengthened to put the ratio back, by the amount that nulls the
# systematic offset of each channel's ota_f0 in unity-gain feedback at tt,
# 27 C, since the error falls with the current.
OUTPUT_SEGMENT = {"ch0": 19.21, "ch1": 19.17, "ch2": 19.13}   # um, ratio 7:5


def output_segment(units, channel):
    return PMIRROR["length"] if units == 7 else OUTPUT_SEGMENT[channel]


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
    wires: dict = {}        # net -> {net it faces: estimated wire load (fF)}, undrawn cells only


# ch0's cells are drawn, so their wiring comes from the extracted layout and
# their schematics carry no estimated wire loads, which LVS would refuse.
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
DRAWN = tuple(CELLS)


# The lower channels' OTAs are not drawn yet. Their estimated wire loads are
# the net totals of ch0's extracted ota, split by what each net faces there:
# VDD and the inner nodes of the PMOS stacks on it, the input's own source
# and the inner nodes of its input stack, or VSS with every other net. The
# n-well islands on s1 and s2 face VSS. The input side is scaled by the
# channel's segment factor, and each mirror's nets by the segment factor of
# that mirror. A supply tone reaches the output through the part of c and
# vbp that faces VSS, so the split matters.
def wire_loads(channel):
    scale = SCALE[channel]
    nmos, pmos = MIRROR_SEGMENTS[channel]
    input_side = {"inp": {"s1": 97, "s2": 4, "vss": 24}, "inn": {"s2": 98, "s1": 4, "vss": 26},
                  "s1": {"vss": 296, "s2": 11}, "s2": {"vss": 296, "vdd": 3},
                  "vbp": {"vdd": 73, "vss": 5}}
    nmos_side = {"da": {"vss": 210, "db": 13}, "db": {"vss": 216}, "kb": {"vss": 34},
                 "kc": {"vss": 28}, "out": {"vss": 20, "vdd": 5}}
    pmos_side = {"c": {"vdd": 128, "vss": 4}, "qd": {"vdd": 24, "vss": 3}, "qo": {"vdd": 28, "vss": 1}}
    return {net: {other: value * factor for other, value in faces.items()}
            for side, factor in ((input_side, scale), (nmos_side, nmos), (pmos_side, pmos))
            for net, faces in side.items()}


for _channel in ("ch1", "ch2"):
    CELLS[f"ota_{_channel}"] = Cell(f"Linearized OTA of {_channel}, output ratio 1:1",
                                    "inp inn out vbp vdd vss",
                                    input_stage(_channel) + output_stage(7, _channel),
                                    wire_loads(_channel))
    CELLS[f"ota_f0_{_channel}"] = Cell(f"Linearized OTA of {_channel}, output ratio 7:5",
                                       "inp inn out vbp vdd vss",
                                       input_stage(_channel) + output_stage(5, _channel),
                                       wire_loads(_channel))


def nodes(leg):
    """Nets along a leg's stack, drain first."""
    # A dummy, whose drain, gate and source share a net, has every node on it.
    inner = [leg.drain] * (leg.segments - 1) if leg.drain == leg.gate == leg.source else \
        [f"{leg.name}_{k}" for k in range(1, leg.segments)]
    return [leg.drain] + inner + [leg.source]


# ------------------------------------------------------------------------------
# Integrating capacitors of the lower channels
# ------------------------------------------------------------------------------
# ch0's intcap is hand-written (circuits/intcap.spice). The lower channels'
# input pairs and diffusors have 2 and 4 times the gate area, so their pins
# add about 2 and 6 pF at BP, which carries two OTA inputs, and half as much
# at LP, against ch0's 2.06 and 1.0 pF. Each lower channel has a capacitor of
# its own at each node, with smaller MIM units at BP than at LP, so that both
# nodes carry about the same capacitance as ch0's: the ratios of f0 hold at
# 2.006 and 2.001 at tt (ch0 counted once), and the centre gain follows Q as
# in ch0. The series res_high_po is sized from each channel's own lag at its
# f0 (doc/notes/bank-pin-capacitance.md).

class Intcap(NamedTuple):
    title:    str
    segments: int           # res_high_po, w = 0.35 um, l = RESISTOR_UM each
    mim_um:   float         # side of each of the MIM_UNITS square units
    reason:   str


RESISTOR_UM  = 47
SEGMENT_KOHM = 48          # at tt, as ch0's intcap gives it
MIM_UNITS    = 15

INTCAPS = {
    "intcap_ch1_bp": Intcap("Integrating capacitor of ch1 at BP", 27, 30.00, "Q 1.411 at tt"),
    "intcap_ch1_lp": Intcap("Integrating capacitor of ch1 at LP", 27, 31.14, "Q 1.411 at tt"),
    "intcap_ch2_bp": Intcap("Integrating capacitor of ch2 at BP", 35, 28.21, "Q 1.408 at tt"),
    "intcap_ch2_lp": Intcap("Integrating capacitor of ch2 at LP", 35, 30.67, "Q 1.408 at tt"),
}
