#!/usr/bin/env python3
# ==============================================================================
# psrr.py    Supply rejection of every channel over frequency, recorded
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.lines import Line2D

from ciegm.blocks import read_figures
from ciegm.measure import MeasurementError, gain_at, read_columns
from ciegm.model import ModelError
from ciegm.sweep import SweepError, check_cells, corner_rows, listing, load_sweep, record, signoff_sim
from ciegm.sweep import check_output as sweep_check
from sweeps.curves import frequency_ticks, new_figure, png_bytes, table_head

ROOT = Path(__file__).resolve().parents[1]

OUT      = "build/psrr"
FIGURE   = "doc/curves/supply_rejection.png"
DOCUMENT = "doc/psrr.md"
CORES    = 3

CORNERS      = ("tt", "slow", "fast")
TEMPERATURES = (0.0, 70.0)
SPAN_HZ      = (20.0, 20e3)
AC_TICKS_HZ  = (20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3)

CHANNELS = {
    # channel  centre  pass band (Hz)
    "ch0":     (618.0, 437.0, 875.0),
    "ch1":     (309.0, 218.5, 437.5),
    "ch2":     (154.5, 109.3, 218.8),
}

# ch0 is held by its own bench, on the channel's leaves without the macro's
# wiring, and the lower channels by the bank's. The bank's record of ch0 is
# read for comparison.
RUNS = [
    {"name": "channel", "config": "signoff/ciegm.toml", "limits": "signoff/ciegm.limits.toml",
     "bench": "channel_psrr", "outputs": ["ch0"]},
    {"name": "bank", "config": "signoff/bank.toml", "limits": "signoff/bank.toml",
     "bench": "bank_psrr", "outputs": ["ch0", "ch1", "ch2"]},
]
SOURCE = {"ch0": "channel", "ch1": "bank", "ch2": "bank"}

# The wells of the input pairs load their own sources, which can narrow the
# common-mode rejection of an OTA, so its common-mode gain into its own
# integrating capacitor is read in the same sweep.
COMMON_MODE = {"name": "cm", "config": "sweeps/psrr.toml", "limits": "signoff/bank.toml",
               "bench": "ota_cm"}
OTAS = {"ota": "ch0", "ota_f0": "ch0", "ota_ch1": "ch1", "ota_f0_ch1": "ch1",
        "ota_ch2": "ch2", "ota_f0_ch2": "ch2"}
CM_FIGURES = ("centre", "20k", "max")

RUN_FOLDER = re.compile(r"^([a-z]+)_temp_([-+0-9.e]+)$")

# Every sweep raises the one error of the shared module.
RejectionError = SweepError


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command_line(run):
    return ["signoff", "sim", run["config"], run["bench"], "--corner", ",".join(CORNERS),
            "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES),
            "--out", f"{OUT}/{run['name']}", "-j", str(CORES)]


def simulate(run):
    log = Path(OUT) / f"{run['name']}.log"
    returncode, output = signoff_sim(run["name"], command_line(run), log, None)
    table = ROOT / OUT / run["name"] / "spec" / "table.md"
    missed = sweep_check(run["name"], [run["bench"]], returncode, output, log, table)
    if missed:
        print(f"note: {run['name']} missed {', '.join(missed)}, recorded, not judged here", flush=True)


def run_folders(folder):
    """The run folder of each corner and temperature, exactly those asked for."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RejectionError(f"{folder}: no such folder")
    found = {}
    for path in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(path.name)
        if not path.is_dir() or not match or match.group(1) not in CORNERS:
            raise RejectionError(f"{path}: not a run of a corner at a temperature")
        found[(match.group(1), float(match.group(2)))] = path
    expected = [(corner, temp) for corner in CORNERS for temp in TEMPERATURES]
    if set(found) != set(expected):
        names = ", ".join(where_text(where) for where in sorted(found))
        raise RejectionError(f"{folder}: runs at {names or 'nothing'}, expected every corner at "
                             f"{' and '.join(f'{temp:g}' for temp in TEMPERATURES)} C")
    return {where: found[where] for where in expected}


def where_text(where):
    return f"{where[0]}, {where[1]:g} C"


def hz_text(frequency):
    return f"{frequency:.1f}" if frequency < 1e3 else f"{frequency:.0f}"


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_record(path, outputs):
    """Frequency and the signal and supply magnitude of each output, from a
    wrdata record of signal and supply pairs for every output in turn."""
    try:
        data = read_columns(path, 4 * outputs)
    except MeasurementError as error:
        raise RejectionError(str(error)) from None
    f = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], f):
            raise RejectionError(f"{path}: the responses have different frequency axes")
    if f.size < 2 or not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise RejectionError(f"{path}: frequency is not positive and increasing")
    if f[0] > SPAN_HZ[0] * (1 + 1e-6) or f[-1] < SPAN_HZ[1] * (1 - 1e-6):
        raise RejectionError(f"{path}: runs {f[0]:g} to {f[-1]:g} Hz, short of "
                             f"{SPAN_HZ[0]:g} to {SPAN_HZ[1]:g} Hz")
    return f, [(data[:, 4 * k + 1], data[:, 4 * k + 3]) for k in range(outputs)]


# ------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------

def worst_between(f, values, low, high):
    """Lowest value and its frequency from low to high, both ends taken
    between points in log frequency."""
    f, values = np.asarray(f, dtype=float), np.asarray(values, dtype=float)
    if not f[0] <= low < high <= f[-1]:
        raise RejectionError(f"{low:g} to {high:g} Hz is not inside the sweep of {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > low) & (f < high)
    ends = np.interp(np.log([low, high]), np.log(f), values)
    x = np.concatenate(([low], f[inside], [high]))
    y = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    k = int(np.argmin(y))
    return float(y[k]), float(x[k])


def channel_figures(f, signal, supply, channel):
    """Rejection of one output against frequency, with its value at the
    centre and its worst in the pass band and above it."""
    centre, low, high = CHANNELS[channel]
    try:
        reference = gain_at(f, signal, centre)
        at_centre = gain_at(f, supply, centre)
    except MeasurementError as error:
        raise RejectionError(f"{channel}: {error}") from None
    rejection = 20 * np.log10(reference / supply)
    return {"f": f, "signal": signal, "supply": supply, "rejection_db": rejection,
            "supply_centre_db": 20 * math.log10(at_centre),
            "centre_db": 20 * math.log10(reference / at_centre),
            "band": worst_between(f, rejection, low, high),
            "above": worst_between(f, rejection, high, f[-1])}


def worst_corner(entries, figure):
    """Corner and temperature of the lowest value of a figure, a number or a
    (value, frequency) pair."""
    def value(where):
        found = entries[where][figure]
        return found[0] if isinstance(found, tuple) else found
    if not entries:
        raise RejectionError(f"no runs to take the worst {figure} from")
    return min(entries, key=value)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def collect(out, views):
    results = {channel: {} for channel in CHANNELS} | {"bank_ch0": {}}
    for run in RUNS:
        for where, folder in run_folders(Path(out) / run["name"] / "spec" / run["bench"]).items():
            check_cells(folder, views[run["name"]])
            f, responses = read_record(folder / f"{run['bench']}.txt", len(run["outputs"]))
            for channel, (signal, supply) in zip(run["outputs"], responses):
                figures = channel_figures(f, signal, supply, channel)
                if SOURCE[channel] == run["name"]:
                    results[channel][where] = figures
                else:
                    results[f"{run['name']}_{channel}"][where] = figures
    return results


def common_mode_figures(folder):
    """Common-mode gain of every OTA at its channel's centre, at 20 kHz and
    its highest from 20 Hz to 20 kHz, in dB, from one run's log."""
    names = [f"cm_{ota}_{figure}_db" for ota in OTAS for figure in CM_FIGURES]
    try:
        found = read_figures(Path(folder) / "run.log", names)
    except ModelError as error:
        raise RejectionError(str(error)) from None
    return {ota: {figure: found[f"cm_{ota}_{figure}_db"] for figure in CM_FIGURES} for ota in OTAS}


def collect_common_mode(out, views):
    run = COMMON_MODE
    entries = {}
    for where, folder in run_folders(Path(out) / run["name"] / "spec" / run["bench"]).items():
        check_cells(folder, views)
        entries[where] = common_mode_figures(folder)
    return entries


def highest(entries, ota, figure):
    """Corner and temperature of an OTA's highest common-mode gain."""
    if not entries:
        raise RejectionError(f"no runs to take the highest {figure} of {ota} from")
    return max(entries, key=lambda where: entries[where][ota][figure])


# ------------------------------------------------------------------------------
# Figure and document
# ------------------------------------------------------------------------------

def plot_supply(results):
    figure, axes = new_figure("Gain from VDD to each output, each channel at its worst corner",
                              "Frequency (Hz)", "Gain (dB)")
    for index, channel in enumerate(CHANNELS):
        where = worst_corner(results[channel], "centre_db")
        figures = results[channel][where]
        colour = f"C{index}"
        axes.semilogx(figures["f"], 20 * np.log10(figures["supply"]), color=colour, linewidth=1.2,
                      label=f"{channel}, {where_text(where)}")
        axes.semilogx(figures["f"], 20 * np.log10(figures["signal"]), color=colour, linewidth=0.8,
                      linestyle="--")
    handles, labels = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], color="grey", linewidth=0.8, linestyle="--"))
    labels.append("gain from IN")
    axes.set_xlim(*SPAN_HZ)
    frequency_ticks(axes, AC_TICKS_HZ)
    axes.legend(handles, labels, fontsize=8)
    return png_bytes(figure, Path(FIGURE).name)


def channel_section(number, channel, results):
    centre, low, high = CHANNELS[channel]
    entries = results[channel]
    bank = f"bank_{channel}" in results
    header = "| Corner | Gain from VDD at the centre (dB) | Rejection at the centre (dB) |"
    header += " Rejection at the centre in the bank (dB) |" if bank else ""
    header += " Worst in the pass band (dB) | At (Hz) | Worst above the pass band (dB) | At (Hz) |"
    intro = (f"The table gives the rejection of {channel} at every corner and temperature, with the pass "
             f"band from {low:g} to {high:g} Hz and the range above it from {high:g} Hz to 20 kHz"
             + (", and the rejection of the same output in the bank's run." if bank else "."))
    if SOURCE[channel] == "channel":
        intro += (" On the drawn macro, whose IREF trunk couples to BP and VCM, the rejection falls "
                  "below these figures, at the centre and above the pass band.")
    lines = [
        f"## {number} {channel}, {centre:g} Hz",
        "",
        intro,
        "",
        *table_head(header),
    ]
    for where, figures in entries.items():
        row = f"| {where_text(where)} | {figures['supply_centre_db']:.2f} | {figures['centre_db']:.2f} |"
        row += f" {results[f'bank_{channel}'][where]['centre_db']:.2f} |" if bank else ""
        row += (f" {figures['band'][0]:.2f} | {hz_text(figures['band'][1])} |"
                f" {figures['above'][0]:.2f} | {hz_text(figures['above'][1])} |")
        lines.append(row)
    lines += ["", "The worst of each over the corners is listed below.", "",
              *table_head("| Rejection | Worst (dB) | At (Hz) | Corner |")]
    for label, figure in (("at the centre", "centre_db"), ("in the pass band", "band"),
                          ("above the pass band", "above")):
        where = worst_corner(entries, figure)
        found = entries[where][figure]
        value, frequency = found if isinstance(found, tuple) else (found, centre)
        lines.append(f"| {label} | {value:.2f} | {hz_text(frequency)} | {where_text(where)} |")
    return lines


def tables(results):
    lines = []
    for number, channel in enumerate(CHANNELS, start=3):
        lines += channel_section(number, channel, results) + [""]
    return lines[:-1]


def common_mode_section(number, entries):
    lines = [
        f"## {number} Common-mode gain of the OTAs",
        "",
        "Each OTA drives its own integrating capacitor and the next input with both of its inputs on "
        "VCM, which carries the tone through 10 kOhm (ota_cm). The table gives the highest gain from "
        "VCM to the output over the corners and temperatures at the centre of the OTA's channel, at "
        "20 kHz and anywhere from 20 Hz to 20 kHz.",
        "",
        *table_head("| OTA | At the centre (dB) | Corner | At 20 kHz (dB) | Corner "
                    "| Highest, 20 Hz to 20 kHz (dB) | Corner |"),
    ]
    for ota in OTAS:
        row = f"| {ota} |"
        for figure in CM_FIGURES:
            where = highest(entries, ota, figure)
            row += f" {entries[where][ota][figure]:.2f} | {where_text(where)} |"
        lines.append(row)
    return lines


def view_sentence(run, views):
    drawn = [cell for cell, view in views.items() if view == "extracted"]
    plain = [cell for cell, view in views.items() if view == "schematic"]
    text = f"{run['bench']} ({run['config']}) runs on the extracted netlists of {listing(drawn)}"
    if plain:
        text += f" and the schematics of {listing(plain)}, with their estimated wire loads"
    return text + "."


def render(results, corners, views, common):
    lines = [
        "# Supply rejection of the bank's channels",
        "",
        "The rejection of a channel is its gain from IN at its own centre over its gain from VDD at each "
        "frequency, both to the same output. This document and doc/curves/supply_rejection.png are "
        "generated by `make psrr` (sweeps/psrr.py), outside CI.",
        "",
        "## 1 Run",
        "",
        "The tables and the figure were made by one run of the following commands.",
        "",
        "```",
        *(" ".join(command_line(run)) for run in RUNS + [COMMON_MODE]),
        "```",
        "",
        " ".join(view_sentence(run, views[run["name"]]) for run in RUNS)
        + " ch0's figures come from channel_psrr, the channel's extracted leaves without the macro's "
        "wiring, and those of ch1 and ch2 from bank_psrr, the whole bank. Every run has VCM at 0.50 V "
        "and the nominal code 17, with a 10 kOhm source at IN and 1 pF at each output, and each corner "
        "was run at 0 and 70 C. Every run sinks 100 nA from IREF with nothing else on the pin, and "
        "capacitance there lowers the rejection.",
        "",
        "The corners are defined as follows.",
        "",
        *table_head("| Corner | Process | Supply (V) | Resistors | Capacitors |"),
        *corner_rows(corners, CORNERS),
        "",
        "## 2 Gain from VDD",
        "",
        "![Gain from VDD to each output against frequency](curves/supply_rejection.png)",
        "",
        "Figure 1. Gain from VDD to each output at the corner and temperature of the channel's lowest "
        "rejection at its centre, with the gain from IN dashed. ch0 comes from channel_psrr "
        f"(run {OUT}/channel) on extracted leaves without the macro's wiring, and ch1 and ch2 from "
        f"bank_psrr (run {OUT}/bank) on schematics.",
        "",
        *tables(results),
        "",
        *common_mode_section(len(CHANNELS) + 3, common),
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Rejection run
# ------------------------------------------------------------------------------

def same_corners(corners):
    """The settings of the corners, which every configuration must share."""
    first, *others = corners.values()
    for name, settings in corners.items():
        if settings != first:
            raise RejectionError(f"the corners of the {name} run differ from those of the "
                                 f"{RUNS[0]['name']} run")
    return first


def make():
    views, corners = {}, {}
    for run in RUNS + [COMMON_MODE]:
        _, views[run["name"]], corners[run["name"]] = load_sweep(run["config"], run["limits"], CORNERS)
    settings = same_corners(corners)
    for run in RUNS + [COMMON_MODE]:
        simulate(run)
    results = collect(ROOT / OUT, views)
    common = collect_common_mode(ROOT / OUT, views[COMMON_MODE["name"]])
    print("\n".join(tables(results) + [""] + common_mode_section(6, common)))
    picture = plot_supply(results)
    document = render(results, settings, views, common)
    return {FIGURE: picture, DOCUMENT: document}, f"wrote {DOCUMENT} and {FIGURE}"


def main():
    return record("psrr", make)


if __name__ == "__main__":
    sys.exit(main())
