#!/usr/bin/env python3
# ==============================================================================
# crossings.py    Short benches at the crossing corners, tabulated
# ==============================================================================

import csv
import math
import sys
from pathlib import Path

from ciegm import blocks, sweep
from ciegm.model import ModelError
from ciegm.sweep import SweepError, listing, load_toml

ROOT = Path(__file__).resolve().parents[1]

CORNERS  = "sweeps/crossing_corners.toml"
CONFIG   = "sweeps/crossings.toml"
CHANNEL  = "signoff/ciegm.toml"
LIMITS   = "signoff/ciegm.limits.toml"
BENCHES  = ("ota_dc", "ota_loop", "channel_ac")
OUT      = "build/crossings"
DOCUMENT = "doc/crossings.md"
CORES    = 2

# The drawn macro runs channel_ac alone, on its own extraction.
MACRO_CONFIG  = "sweeps/crossings_macro.toml"
MACRO_CHANNEL = "signoff/channel.toml"
MACRO_LIMITS  = "signoff/channel.limits.toml"
MACRO_BENCHES = ("channel_ac",)
MACRO         = "macro"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# signoff judges each row and writes its worst value and status to table.md,
# which is taken as it stands. values.csv gives the netlist of each value.
# Both hold rows only, so the ota_dc figures without a row are read from the
# post log of that bench, where the linearity measurement prints them.
FIGURES = [
    # figure                        description                 unit
    ("channel_ac.f0_hz",            "Centre frequency",         "Hz"),
    ("channel_ac.peak_gain_db",     "Centre gain",              "dB"),
    ("ota_dc.linear_range_mvpp",    "Gm linear range (10 %)",   "mVpp"),
    ("ota_dc.linear_edge_neg_mv",   "Linear edge, negative",    "mV"),
    ("ota_dc.linear_edge_pos_mv",   "Linear edge, positive",    "mV"),
    ("ota_dc.gm0_ns",               "Gm at zero input",         "nS"),
    ("ota_loop.pm_deg",             "Phase margin, worst OTA",  "deg"),
]

MACRO_FIGURES = [
    ("channel_ac.f0_hz",            "Centre frequency, macro",  "Hz"),
    ("channel_ac.peak_gain_db",     "Centre gain, macro",       "dB"),
]

# Every sweep raises the one error of the shared module.
CrossingError = SweepError


# ------------------------------------------------------------------------------
# Configuration and limits
# ------------------------------------------------------------------------------

def crossing_corners(config):
    corners = config.get("corner", [])
    if not corners:
        raise CrossingError(f"{CORNERS}: no [[corner]] to run")
    return corners


# Rows restricted to named corners or marked stretch do not bind at a crossing.
def binding_row(limits, figure):
    rows = [row for row in limits.get("spec", [])
            if row.get("figure") == figure
            and not row.get("stretch", False)
            and "corners" not in row]
    if len(rows) > 1:
        names = ", ".join(row["name"] for row in rows)
        raise CrossingError(f"{figure}: more than one binding row ({names})")
    return rows[0] if rows else None


def drawn_cells(channel):
    return sweep.drawn_cells([(CHANNEL, channel)])


def view_sentence(channel):
    cells = channel.get("library", {}).get("cells", [])
    drawn = drawn_cells(channel)
    rest = [cell for cell in cells if cell not in drawn]
    if not drawn:
        return (f"Every cell ({listing(cells)}) was simulated as its schematic, "
                "because no cell has a layout key in the sign-off configuration of the channel.")
    sentence = (f"The extracted netlists of {listing(drawn)} were simulated, as their layout keys "
                "in the sign-off configuration of the channel ask")
    if rest:
        sentence += f", together with the schematic{'s' if len(rest) > 1 else ''} of {listing(rest)}"
    return sentence + "."


# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path}: cannot be read ({error})") from None

    records = list(csv.reader(lines))
    if not records or records[0] != VALUE_COLUMNS:
        raise CrossingError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")

    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUE_COLUMNS):
            raise CrossingError(f"{path}:{number}: {len(record)} fields, expected {len(VALUE_COLUMNS)}")
        entry = dict(zip(VALUE_COLUMNS, record))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]):
            raise CrossingError(f"{path}:{number}: value is not finite")
        values.append(entry)

    if not values:
        raise CrossingError(f"{path}: no values")
    return values


def read_table(path, limits):
    """Worst value and status of each row, by row name, as signoff wrote them."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    names = {row["about"]: row["name"] for row in limits.get("spec", [])}
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_COLUMNS:
        raise CrossingError(f"{path}: header is not {' | '.join(TABLE_COLUMNS)}")

    table = {}
    for number, record in enumerate(cells[2:], start=3):
        if len(record) != len(TABLE_COLUMNS):
            raise CrossingError(f"{path}:{number}: {len(record)} fields, expected {len(TABLE_COLUMNS)}")
        entry = dict(zip(TABLE_COLUMNS, record))
        if entry["Row"] not in names:
            raise CrossingError(f"{path}:{number}: row {entry['Row']!r} is not in {LIMITS}")
        status = entry["Status"].split()[0] if entry["Status"] else ""
        if status not in ("met", "missed", "not"):
            raise CrossingError(f"{path}:{number}: status {entry['Status']!r} is not read")
        worst = None
        if status != "not":
            try:
                worst = float(entry["Worst"])
            except ValueError:
                raise CrossingError(f"{path}:{number}: worst {entry['Worst']!r} is not a number") from None
        table[names[entry["Row"]]] = {"worst": worst, "status": status, "where": entry["Where"]}
    return table


def read_printed(path):
    try:
        return blocks.read_printed(path)
    except ModelError as error:
        raise CrossingError(str(error)) from None


# A cell whose layout cannot be used would leave every value on the schematic.
def check_netlists(corner, values, drawn):
    netlists = {entry["netlist"] for entry in values}
    if not drawn and netlists != {"schematic"}:
        raise CrossingError(f"{corner}: netlists {sorted(netlists)}, but no cell has a layout key")
    if drawn and netlists == {"schematic"}:
        raise CrossingError(f"{corner}: every value is from the schematic, but {', '.join(drawn)} have layout keys")


# ------------------------------------------------------------------------------
# Judgement against the rows
# ------------------------------------------------------------------------------

def limit_text(row):
    if row is None:
        return "no row"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def figure_results(corner, table, printed, limits, figures=FIGURES):
    results = {}
    for figure, _, _ in figures:
        row = binding_row(limits, figure)

        if row is None:
            name = figure.split(".", 1)[1]
            found = printed.get(name, [])
            if len(found) != 1:
                raise CrossingError(f"{corner}: {figure} printed {len(found)} values, expected one")
            results[figure] = (found[0], None)
            continue

        entry = table.get(row["name"])
        if entry is None or entry["status"] == "not":
            raise CrossingError(f"{corner}: no value of row {row['name']} ({figure})")
        if entry["where"].split()[0] != corner:
            raise CrossingError(f"{corner}: row {row['name']} was run at {entry['where']!r}")
        results[figure] = (entry["worst"], entry["status"])
    return results


# A missed row makes signoff sim exit 1, which is recorded here and not an
# error. Any other failure, or exit 1 with no row missed, stops the run.
def check_run(corner, returncode, output, table):
    if "not measured" in output or any(entry["status"] == "not" for entry in table.values()):
        raise CrossingError(f"{corner}: a bench gave no value (see {OUT}/{corner}.log)")
    if returncode == 0:
        return
    missed = [name for name, entry in table.items() if entry["status"] == "missed"]
    if returncode != 1 or not missed:
        raise CrossingError(f"{corner}: signoff sim failed with exit {returncode} (see {OUT}/{corner}.log)")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def command_line(corner, config=CONFIG, benches=BENCHES, suffix=""):
    return (f"signoff sim {config} {' '.join(benches)} --corner {corner['name']} "
            f"--at temp={corner['temp']:g} --out {OUT}/{corner['name']}{suffix} -j {CORES}")


def cell_text(value, status):
    text = f"{value:.4g}"
    return text if status is None else f"{text} {status}"


def render(corners, results, limits, channel, macro_limits=None):
    names = [corner["name"] for corner in corners]
    lines = [
        "# Crossing corners of the ciegm channel",
        "",
        "The ciegm channel is a Gm-C band-pass filter of Krummenacher linearized OTAs on SKY130 "
        "1.8 V devices, centred at 618 Hz. Its sign-off corners move process, supply, temperature "
        "and passives together. The shortest bench of each block (ota_dc, ota_loop and channel_ac) "
        "was also run at the crossings that the ranges of the specification allow, and the results "
        "are recorded here. This document is generated by sweeps/crossings.py and is not part of CI.",
        "",
        "## 1 Run",
        "",
        "Each crossing was run once at its own temperature, with the following command.",
        "",
        "```",
        f"signoff sim {CONFIG} {' '.join(BENCHES)} --corner CORNER --at temp=TEMP --out {OUT}/CORNER -j {CORES}",
    ]
    if macro_limits is not None:
        lines.append(f"signoff sim {MACRO_CONFIG} {' '.join(MACRO_BENCHES)} --corner CORNER "
                     f"--at temp=TEMP --out {OUT}/CORNER_{MACRO} -j {CORES}")
    lines += [
        "```",
        "",
        view_sentence(channel) + " No other bench and no mismatch sample was run at the crossings.",
        "",
        "## 2 Crossing corners",
        "",
        "The crossing corners are defined as follows. Passives without a setting are typical.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
        "|--------|---------|------------|-----------------|-----------|------------|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")

    lines += [
        "",
        "## 3 Results",
        "",
        "The figures at each crossing are compared below with the limits of the rows that hold at "
        "every corner. A figure without such a row is given for the record only. The phase margin "
        "is the lower of the two OTAs.",
        "",
        "| Figure | Unit | Row | Limit | " + " | ".join(names) + " |",
        "|--------|------|-----|-------|" + "|".join("-" * (len(name) + 2) for name in names) + "|",
    ]
    missed = []
    tables = [(FIGURES, limits, "")]
    if macro_limits is not None:
        tables.append((MACRO_FIGURES, macro_limits, f"{MACRO}:"))
    for figures, row_limits, prefix in tables:
        for figure, description, unit in figures:
            row = binding_row(row_limits, figure)
            cells = []
            for name in names:
                value, status = results[name][prefix + figure]
                cells.append(cell_text(value, status))
                if status == "missed":
                    missed.append(f"{description.lower()} at {name}")
            lines.append(f"| {description} | {unit} | {row['name'] if row else ''} | "
                         f"{limit_text(row)} | " + " | ".join(cells) + " |")
    if macro_limits is not None:
        lines += ["", "The macro's rows are those of the drawn channel, extracted whole with the "
                  "wiring between its blocks."]
    lines.append("")
    if missed:
        lines.append("The following figures miss their rows: " + ", ".join(missed) + ".")
    else:
        lines.append("Every figure with a row meets it at every crossing.")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Crossing run
# ------------------------------------------------------------------------------

def run_corner(corner, limits, drawn, config=CONFIG, benches=BENCHES, figures=FIGURES,
               printed_bench="ota_dc", suffix="", own=()):
    name = corner["name"]
    out = ROOT / OUT / f"{name}{suffix}"
    command = command_line(corner, config, benches, suffix).split()
    returncode, output = sweep.signoff_sim(name, command, f"{OUT}/{name}{suffix}.log", 3600)

    values = read_values(out / "spec" / "values.csv")
    # The table holds the configuration's own rows too.
    table = read_table(out / "spec" / "table.md", {"spec": limits.get("spec", []) + list(own)})
    check_run(name, returncode, output, table)

    post_logs = sorted((out / "spec" / printed_bench).glob("*/post.log"))
    if len(post_logs) != 1:
        raise CrossingError(f"{name}: {len(post_logs)} {printed_bench} post logs, expected one")
    printed = read_printed(post_logs[0])

    check_netlists(name, values, drawn)
    return figure_results(name, table, printed, limits, figures)


def make():
    corners = crossing_corners(load_toml(ROOT / CORNERS))
    limits = load_toml(ROOT / LIMITS)
    macro_limits = load_toml(ROOT / MACRO_LIMITS)
    channel = load_toml(ROOT / CHANNEL)
    configs = {path: (ROOT / path).read_text() for path in (CHANNEL, MACRO_CHANNEL)}

    drawn = drawn_cells(channel)
    macro_drawn = drawn_cells(load_toml(ROOT / MACRO_CHANNEL))
    results = {}
    for corner in corners:
        results[corner["name"]] = run_corner(corner, limits, drawn, own=channel.get("spec", []))
        macro = run_corner(corner, macro_limits, macro_drawn, MACRO_CONFIG, MACRO_BENCHES,
                           MACRO_FIGURES, "channel_ac", f"_{MACRO}")
        results[corner["name"]].update({f"{MACRO}:{figure}": value
                                        for figure, value in macro.items()})

    # The view is named from the configurations, so they must not change under the runs.
    for path, text in configs.items():
        if (ROOT / path).read_text() != text:
            raise CrossingError(f"{path} changed during the run, so the crossings used mixed netlists")

    document = render(corners, results, limits, channel, macro_limits)
    return {DOCUMENT: document}, f"wrote {DOCUMENT}"


def main():
    return sweep.record("crossings", make)


if __name__ == "__main__":
    sys.exit(main())
