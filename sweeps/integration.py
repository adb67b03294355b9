#!/usr/bin/env python3
# ==============================================================================
# integration.py    Integration figures of the ciegm channel
# ==============================================================================

import math
import re
import sys
from pathlib import Path

from ciegm import sweep
from ciegm.sweep import SweepError, corner_rows, listing, spice_number

ROOT = Path(__file__).resolve().parents[1]

CONFIG   = "sweeps/integration.toml"
LIMITS   = "signoff/ciegm.limits.toml"
OUT      = "build/integration"
LAYOUTS  = "build/layout"
DOCUMENT = "doc/integration.md"
CORES    = 2

CORNERS      = ("tt", "slow", "fast")
TEMPERATURES = (0, 70)
TARGET_HZ    = 618.0

BENCHES = ("channel_op", "channel_pins", "channel_psrr", "channel_powerup")
FIGURES = {
    "channel_op":      ("bp_mv", "lp_mv", "out_mv", "shift_mv", "iref_mv", "bp_drift_mv", "lp_drift_mv",
                        "op_bp_mv", "op_lp_mv", "op_shift_mv", "op_iref_mv", "in_dc_pa", "vcm_dc_pa"),
    "channel_pins":    ("in_cap_ff", "in_cond_ps", "vcm_cap_ff", "vcm_cond_ps"),
    "channel_psrr":    ("f0_hz", "psrr_f0_db", "supply_f0_db", "psrr_tone_db"),
    "channel_powerup": ("settle_ms", "final_mvpp"),
    "channel_iref":    ("f0_hz", "peak_gain_db", "q"),
}

# The two f0 extremes at 100 nA, each with IREF values about those that
# f0 ~ IREF^0.6, measured at tt, gives for 618 Hz. At slow, 70 C f0 stops
# rising near 150 nA, so that sweep runs past its highest point.
TUNING = {
    "slow": {"temp": 70, "iref_na": (100, 120, 140, 150, 160, 180)},
    "fast": {"temp": 0,  "iref_na": (60, 70, 80, 90)},
}

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

# Every cell is drawn: the leaves, each with its count in the channel, and
# the macro that places and wires them.
DRAWN_CELLS = {"ota": 2, "ota_f0": 2, "bias": 1, "buffer": 1, "intcap": 2}
MACRO       = "channel"

FIGURE      = re.compile(r"^(\w+)=(\S+)$")


# Every sweep raises the one error of the shared module.
IntegrationError = SweepError


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def plan_runs():
    """Two runs a bench, tt at its own temperature and slow and fast at 0 and
    70 C, and one IREF sweep at each f0 extreme."""
    corners = [(corner, {"temp": temp}) for corner in ("slow", "fast") for temp in TEMPERATURES]
    runs = []
    for bench in BENCHES:
        # tt is named at 27 C, because a row of its bench may ask for other temperatures
        runs.append({"name": f"{bench}_tt", "benches": (bench,), "corner": "tt", "at": ["temp=27"],
                     "points": [("tt", {"temp": 27.0})]})
        runs.append({"name": f"{bench}_corners", "benches": (bench,), "corner": "slow,fast",
                     "at": ["temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES)], "points": corners})
    for corner, tuning in TUNING.items():
        irefs = tuning["iref_na"]
        runs.append({"name": f"channel_iref_{corner}", "benches": ("channel_iref",), "corner": corner,
                     "at": [f"temp={tuning['temp']:g}", "iref=" + ",".join(f"{value:g}n" for value in irefs)],
                     "points": [(corner, {"temp": tuning["temp"], "iref": 1e-9 * value}) for value in irefs]})
    return runs


def command_line(run):
    command = ["signoff", "sim", CONFIG, *run["benches"], "--corner", run["corner"]]
    for setting in run["at"]:
        command += ["--at", setting]
    return command + ["-j", str(CORES), "--out", f"{OUT}/{run['name']}"]


def parse_where(text):
    """Corner and swept settings of a run line, as "slow temp=70.0 iref=1.2e-07"."""
    words = text.split()
    if not words:
        raise IntegrationError("run line without a corner")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise IntegrationError(f"{word!r} is not a setting")
        settings[name] = spice_number(value)
    return words[0], settings


def parse_output(output, benches):
    """Figures of every run line "BENCH WHERE: name=value, ..." of signoff sim.
    Any other text after the colon is a failed deck or post."""
    results = []
    for line in output.splitlines():
        bench, _, rest = line.partition(" ")
        if bench not in benches or ": " not in rest:
            continue
        where, figures_text = rest.split(": ", 1)
        corner, settings = parse_where(where)
        figures = {}
        for item in figures_text.split(", "):
            found = FIGURE.match(item.strip())
            if not found:
                raise IntegrationError(f"{bench} {where}: {figures_text.strip()}")
            try:
                value = float(found.group(2))
            except ValueError:
                raise IntegrationError(f"{bench} {where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise IntegrationError(f"{bench} {where}: {item.strip()!r} is not finite")
            if found.group(1) in figures:
                raise IntegrationError(f"{bench} {where}: {found.group(1)} printed twice")
            figures[found.group(1)] = value
        results.append({"bench": bench, "corner": corner, "settings": settings, "figures": figures})
    return results


def same_point(settings, point):
    return set(settings) - {"vcm"} == set(point) and all(
        math.isclose(settings[name], value, rel_tol=1e-6, abs_tol=1e-12) for name, value in point.items())


def pick_figures(results, run):
    """The figures of each bench at each point of a run, every one present exactly once."""
    picked = {}
    for bench in run["benches"]:
        for index, (corner, point) in enumerate(run["points"]):
            found = [entry for entry in results if entry["bench"] == bench
                     and entry["corner"] == corner and same_point(entry["settings"], point)]
            label = " ".join([bench, "at", corner] + [f"{name}={value:g}" for name, value in point.items()])
            if len(found) != 1:
                raise IntegrationError(f"{label}: {len(found)} run lines, expected one")
            missing = [name for name in FIGURES[bench] if name not in found[0]["figures"]]
            if missing:
                raise IntegrationError(f"{label}: no {', '.join(missing)}")
            picked[bench, index] = found[0]["figures"]
    return picked


# Every run takes every cell of the channel.
def check_cells(folder, views):
    sweep.check_cells(folder, views, every=True)


def simulate(run, views):
    log = Path(OUT) / f"{run['name']}.log"
    returncode, output = sweep.signoff_sim(run["name"], command_line(run), log, 7200)
    # A missed row is still a figure here, as supply rejection is.
    table = ROOT / OUT / run["name"] / "spec" / "table.md"
    sweep.check_output(run["name"], run["benches"], returncode, output, log, table)
    picked = pick_figures(parse_output(output, run["benches"]), run)

    for bench in run["benches"]:
        folders = sorted(path for path in (ROOT / OUT / run["name"] / "spec" / bench).glob("*") if path.is_dir())
        if len(folders) != len(run["points"]):
            raise IntegrationError(f"{run['name']}: {len(folders)} run folders of {bench}, "
                                   f"expected {len(run['points'])}")
        for folder in folders:
            check_cells(folder, views)
    return picked


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def extremes(entries, key):
    """Least and greatest entry by key, the first of equals kept."""
    if not entries:
        raise IntegrationError(f"no values of {key}")
    low = high = entries[0]
    for entry in entries[1:]:
        if entry[key] < low[key]:
            low = entry
        if entry[key] > high[key]:
            high = entry
    return low, high


def iref_for(target, irefs, f0s):
    """IREF that gives the target f0, straight in log-log between the points
    that bracket it below the highest f0 of the sweep. The target is out of
    reach, and no IREF is given, only where f0 falls again above its highest
    point inside the sweep, and a sweep that ends below or still rising past
    neither shows that nor brackets the target."""
    if len(irefs) != len(f0s) or len(irefs) < 2:
        raise IntegrationError("IREF and f0 need two or more points each")
    if any(not math.isfinite(value) or value <= 0 for value in list(irefs) + list(f0s)):
        raise IntegrationError("IREF and f0 must be positive")
    if any(b <= a for a, b in zip(irefs, irefs[1:])):
        raise IntegrationError("IREF must rise from point to point")

    peak = max(range(len(f0s)), key=lambda index: f0s[index])
    if peak == 0:
        raise IntegrationError(f"f0 does not rise with IREF from {irefs[0]:g} nA")
    if any(b <= a for a, b in zip(f0s[:peak], f0s[1:peak + 1])):
        raise IntegrationError("f0 does not rise steadily up to its highest point")
    result = {"peak_f0_hz": f0s[peak], "peak_iref_na": irefs[peak],
              "exponent": math.log(f0s[peak] / f0s[0]) / math.log(irefs[peak] / irefs[0])}

    if f0s[0] <= target <= f0s[peak]:
        k = next(index for index in range(1, peak + 1) if f0s[index] >= target)
        fraction = math.log(target / f0s[k - 1]) / math.log(f0s[k] / f0s[k - 1])
        return {"iref_na": math.exp(math.log(irefs[k - 1]) + fraction * math.log(irefs[k] / irefs[k - 1])),
                **result}
    if target > f0s[peak] and peak < len(f0s) - 1:
        return {"iref_na": None, **result}
    raise IntegrationError(f"{target:g} Hz lies outside {f0s[0]:.1f} to {f0s[peak]:.1f} Hz "
                           f"and the sweep of {irefs[0]:g} to {irefs[-1]:g} nA is too short to show why")


def gds_size(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise IntegrationError(f"{path}: no such file (run make layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise IntegrationError(f"{path}: cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != path.stem:
        raise IntegrationError(f"{path}: top cells {[cell.name for cell in tops]}, expected {path.stem}")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise IntegrationError(f"{path}: empty cell")
    return box.width(), box.height()


def areas(layouts):
    cells = []
    for name, count in DRAWN_CELLS.items():
        width, height = gds_size(Path(layouts) / f"{name}.gds")
        cells.append({"cell": name, "count": count, "size": f"{width:.1f} × {height:.1f} um",
                      "area": width * height})
    width, height = gds_size(Path(layouts) / f"{MACRO}.gds")
    macro = {"cell": MACRO, "count": 1, "size": f"{width:.1f} × {height:.1f} um", "area": width * height}
    return cells, macro


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def point_label(corner, point):
    return corner if "temp" not in point else f"{corner}, {point['temp']:g} C"


def collect(runs, picked):
    rows = {bench: [] for bench in BENCHES}
    tuning = {}
    for run in runs:
        bench = run["benches"][0]
        for index, (corner, point) in enumerate(run["points"]):
            figures = picked[run["name"]][bench, index]
            if bench == "channel_iref":
                tuning.setdefault(corner, []).append({"iref_na": 1e9 * point["iref"], **figures})
            else:
                rows[bench].append({"where": point_label(corner, point), "corner": corner, **figures})

    for corner, points in tuning.items():
        try:
            found = iref_for(TARGET_HZ, [entry["iref_na"] for entry in points],
                             [entry["f0_hz"] for entry in points])
        except IntegrationError as error:
            raise IntegrationError(f"IREF at {corner}: {error}") from None
        tuning[corner] = {"points": points, "temp": TUNING[corner]["temp"], **found}
    return rows, tuning


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def table_head(header):
    return [header, "|" + "|".join("-" * max(3, len(cell)) for cell in header.split("|")[1:-1]) + "|"]


def grouped(value):
    return f"{value:,.0f}".replace(",", " ")


def commands_block(runs, bench):
    return ["```", *(" ".join(command_line(run)) for run in runs if run["benches"] == (bench,)), "```"]


def span(entries, key, digits, unit):
    low, high = extremes(entries, key)
    return (f"{low[key]:.{digits}f} {unit} ({low['where']}) to {high[key]:.{digits}f} {unit} "
            f"({high['where']})")


def render(runs, rows, tuning, area, corners, views):
    drawn = [cell for cell, view in views.items() if view == "extracted"]
    schematic = [cell for cell, view in views.items() if view != "extracted"]
    view = (f"extracted {listing(drawn)} with the {listing(schematic)} schematic" if schematic
            else f"extracted {listing(drawn)}")
    others = f" and the schematics of {listing(schematic)}" if schematic else ""
    op, pins, psrr, powerup = (rows[bench] for bench in BENCHES)

    lines = [
        "# Integration figures of the ciegm channel",
        "",
        "The ciegm channel is a Gm-C band-pass filter of Krummenacher linearized OTAs on SKY130 1.8 V "
        "devices, centred at 618 Hz with unity centre gain. This document gives the figures that an "
        "integrator needs beyond doc/datasheet.rst. It is generated by sweeps/integration.py "
        "(`make integration`), which runs outside CI, and each table names the commands that made it.",
        "",
        "## 1 Conditions",
        "",
        "The benches are in sweeps/integration.toml, which includes signoff/ciegm.toml. Every bench "
        f"simulates the extracted netlists of {listing(drawn)}{others}, at the nominal trim code 17. "
        "It sinks 100 nA from IREF, "
        "drives IN and VCM through 10 kOhm with VCM at 0.50 V and loads OUT with 1 pF. The corners are "
        "listed below. The tt corner runs at 27 C, and slow and fast run at 0 and 70 C.",
        "",
        *table_head("| Corner | Process | Supply (V) | Resistors | Capacitors |"),
        *corner_rows(corners, CORNERS),
    ]

    worst_gap = max(abs(entry["shift_mv"] - entry["op_shift_mv"]) for entry in op)
    agreement = ("to within 0.1 mV" if worst_gap < 0.1 else f"to within {worst_gap:.1f} mV")
    lines += [
        "",
        "## 2 DC levels",
        "",
        "The DC levels of BP, LP and OUT are averaged from 8 to 10 ms after a power-up from 0 V, on the "
        f"{view} (channel_op). The drift of LP is the change between the 6 to 8 ms and the 8 to 10 ms "
        "averages, and the operating point of the same deck is given for comparison. The table comes "
        "from the commands below.",
        "",
        *commands_block(runs, "channel_op"),
        "",
        *table_head("| Corner | BP (mV) | LP (mV) | OUT (mV) | OUT − BP (mV) | LP drift (mV) "
                    "| OUT − BP, operating point (mV) |"),
    ]
    for entry in op:
        lines.append(f"| {entry['where']} | {entry['bp_mv']:.1f} | {entry['lp_mv']:.1f} | {entry['out_mv']:.1f} "
                     f"| {entry['shift_mv']:.1f} | {entry['lp_drift_mv']:+.2f} | {entry['op_shift_mv']:.1f} |")
    lines += [
        "",
        f"OUT sits {span(op, 'shift_mv', 0, 'mV')} above BP. BP lies at {span(op, 'bp_mv', 1, 'mV')} and "
        f"LP at {span(op, 'lp_mv', 1, 'mV')}. The operating point agrees with the transient {agreement} "
        "on OUT − BP.",
    ]

    lines += [
        "",
        "## 3 IREF pin",
        "",
        "The voltage of the IREF pin with 100 nA sunk is the compliance that the host's current sink must "
        f"meet. It is averaged from 8 to 10 ms on the {view}, in the runs of section 2 (channel_op), and "
        "the drop from VDD is the gate-source voltage of the bias diode.",
        "",
        *table_head("| Corner | IREF pin (mV) | VDD − IREF pin (mV) |"),
    ]
    for entry in op:
        vdd = corners[entry["corner"]]["vdd"]
        lines.append(f"| {entry['where']} | {entry['iref_mv']:.1f} | {1e3 * vdd - entry['iref_mv']:.1f} |")
    lines += ["", f"The pin lies at {span(op, 'iref_mv', 1, 'mV')}."]

    dc = max(max(abs(entry["in_dc_pa"]), abs(entry["vcm_dc_pa"])) for entry in op)
    dc_text = ("is exactly zero in the simulation" if dc == 0 else f"is at most {dc:.3g} pA")
    lines += [
        "",
        "## 4 Load of IN and VCM",
        "",
        "Each pin is driven in turn with a small signal at 618 Hz through its 10 kOhm while the other pin "
        "sits quiet on its own 10 kOhm, and the pin current is the drop across the source resistor. The "
        "admittance is given as a capacitance and a parallel conductance, on the "
        f"{view} (channel_pins), from the commands below.",
        "",
        *commands_block(runs, "channel_pins"),
        "",
        *table_head("| Corner | IN, C (fF) | IN, G (pS) | VCM, C (fF) | VCM, G (nS) |"),
    ]
    for entry in pins:
        lines.append(f"| {entry['where']} | {entry['in_cap_ff']:.0f} | {entry['in_cond_ps']:.2f} "
                     f"| {entry['vcm_cap_ff']:.0f} | {1e-3 * entry['vcm_cond_ps']:.2f} |")
    lines += [
        "",
        f"IN presents {span(pins, 'in_cap_ff', 0, 'fF')}, and VCM {span(pins, 'vcm_cap_ff', 0, 'fF')}. "
        "VCM carries the gates of four OTAs whose other inputs move with BP and LP, so its current is not "
        "in quadrature with its voltage, and a negative conductance means that the pin returns power to "
        f"its source. The DC current into either pin at the operating point {dc_text} (channel_op). Both "
        "pins reach MOS gates only, and the kit's models carry no gate current (igcmod = 0, igbmod = 0), "
        "so the DC load is the gate leakage of the silicon, which these models cannot give.",
    ]

    slowest = extremes(powerup, "settle_ms")[1]
    lines += [
        "",
        "## 5 Power-up",
        "",
        "VDD, IREF and VCM rise together from 0 V over 100 us with a 100 mVpp tone at 618 Hz present "
        "from the start. The settling time runs from the start of the ramp to the instant after which "
        "the amplitude at 618 Hz, fitted over one period about each instant, stays within 1 dB of its "
        "amplitude over the last 10 periods of the 38.8 ms run (ciegm.measure.settling_time). The table "
        f"is on the {view} (channel_powerup), from the commands below.",
        "",
        *commands_block(runs, "channel_powerup"),
        "",
        *table_head("| Corner | Settling time (ms) | Final output (mVpp) |"),
    ]
    for entry in powerup:
        lines.append(f"| {entry['where']} | {entry['settle_ms']:.2f} | {entry['final_mvpp']:.1f} |")
    lines += ["", f"The output is within 1 dB of its final amplitude at most {slowest['settle_ms']:.2f} ms "
                  f"after the ramp starts ({slowest['where']})."]

    lines += [
        "",
        "## 6 Supply rejection",
        "",
        "The supply rejection is the ratio of the gain from IN to OUT to the gain from VDD to OUT, with IN "
        "quiet for the latter, at 618 Hz and at the centre frequency of the same deck's signal response "
        f"(ciegm.measure.supply_rejection). The table is on the {view} (channel_psrr) without the macro's "
        "wiring, with the 100 nA sink alone on IREF, from the commands below. On the drawn macro the "
        "rejection falls below these figures, at 618 Hz and above the pass band, because the IREF trunk "
        "couples to BP and VCM, and capacitance on IREF lowers it further.",
        "",
        *commands_block(runs, "channel_psrr"),
        "",
        *table_head("| Corner | f0 (Hz) | Rejection at 618 Hz (dB) | Rejection at f0 (dB) | VDD to OUT at f0 (dB) |"),
    ]
    for entry in psrr:
        lines.append(f"| {entry['where']} | {entry['f0_hz']:.1f} | {entry['psrr_tone_db']:.1f} "
                     f"| {entry['psrr_f0_db']:.1f} | {entry['supply_f0_db']:.1f} |")
    lines += ["", f"The rejection at 618 Hz is {span(psrr, 'psrr_tone_db', 1, 'dB')}, and at f0 "
                  f"{span(psrr, 'psrr_f0_db', 1, 'dB')}."]

    lines += [
        "",
        "## 7 Reference current for 618 Hz",
        "",
        "The centre frequency was measured against IREF at the two extremes of f0, slow at 70 C and fast "
        f"at 0 C, on the {view} (channel_iref with ciegm.measure bandpass), with the commands below.",
        "",
        *commands_block(runs, "channel_iref"),
        "",
        "The band-pass figures of each run are listed below.",
        "",
        *table_head("| Corner | IREF (nA) | f0 (Hz) | Centre gain (dB) | Q |"),
    ]
    for corner, result in tuning.items():
        for entry in result["points"]:
            lines.append(f"| {corner}, {result['temp']:g} C | {entry['iref_na']:g} | {entry['f0_hz']:.1f} "
                         f"| {entry['peak_gain_db']:.2f} | {entry['q']:.3f} |")
    lines += [
        "",
        "The IREF for 618 Hz is interpolated between the two points that bracket it, straight in log-log. "
        "The exponent of f0 against IREF is taken from the first point of each sweep to its highest f0.",
        "",
        *table_head("| Corner | IREF for 618 Hz (nA) | Highest f0 (Hz) | At IREF (nA) | Exponent |"),
    ]
    for corner, result in tuning.items():
        needed = "out of reach" if result["iref_na"] is None else f"{result['iref_na']:.1f}"
        lines.append(f"| {corner}, {result['temp']:g} C | {needed} | {result['peak_f0_hz']:.1f} "
                     f"| {result['peak_iref_na']:g} | {result['exponent']:.3f} |")
    sentences = []
    for corner, result in tuning.items():
        where = f"{corner}, {result['temp']:g} C"
        if result["iref_na"] is None:
            sentences.append(f"At {where} no reference current brings f0 to 618 Hz. The centre frequency "
                             f"reaches {result['peak_f0_hz']:.1f} Hz at {result['peak_iref_na']:g} nA and "
                             "falls above it, and doc/notes/tuning-headroom.md gives the cause.")
        else:
            sentences.append(f"At {where} {result['iref_na']:.1f} nA brings f0 to 618 Hz.")
    lines += ["", " ".join(sentences)]

    cells, macro = area
    total = sum(cell["count"] * cell["area"] for cell in cells)
    lines += [
        "",
        "## 8 Area",
        "",
        "Every cell is drawn. The areas are the bounding boxes of the cells in build/layout/*.gds, read "
        "with the klayout module when this document is made: each leaf with its count in the channel, "
        "their sum, and the channel macro, which places and wires them (layout/channel.py).",
        "",
        *table_head("| Cell | Count | Size | Area each (um²) | Area (um²) |"),
    ]
    for cell in cells:
        lines.append(f"| {cell['cell']} | {cell['count']} | {cell['size']} | {grouped(cell['area'])} "
                     f"| {grouped(cell['count'] * cell['area'])} |")
    lines.append(f"| leaves, sum | | | | {grouped(total)} |")
    lines.append(f"| {macro['cell']}, the macro | 1 | {macro['size']} | {grouped(macro['area'])} "
                 f"| {grouped(macro['area'])} |")
    lines += ["", f"The macro takes {macro['area'] / 1e6:.3f} mm², {100 * (macro['area'] / total - 1):.0f} % "
                  "more than its leaves for the trunks between the columns and the rows."]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Integration run
# ------------------------------------------------------------------------------

def make():
    files, views, corners = sweep.load_sweep(CONFIG, LIMITS, CORNERS)
    missing = [bench for bench in FIGURES if bench not in sweep.bench_names(files)]
    if missing:
        raise IntegrationError(f"{CONFIG}: no bench {', '.join(missing)}")
    area = areas(ROOT / LAYOUTS)
    runs = plan_runs()

    picked = {run["name"]: simulate(run, views) for run in runs}
    rows, tuning = collect(runs, picked)
    document = render(runs, rows, tuning, area, corners, views)
    return {DOCUMENT: document}, f"wrote {DOCUMENT}"


def main():
    return sweep.record("integration", make)


if __name__ == "__main__":
    sys.exit(main())
