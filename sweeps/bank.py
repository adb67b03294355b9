#!/usr/bin/env python3
# ==============================================================================
# bank.py    Response, model and crosstalk of the bank, recorded
# ==============================================================================

import io
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FuncFormatter, NullFormatter

from ciegm.blocks import read_figures
from ciegm.measure import MeasurementError, bank_record, deviation_db, read_columns, thd
from ciegm.model import ModelError
from ciegm.sweep import SweepError, check_cells, load_sweep, record, signoff_sim
from ciegm.sweep import check_output as sweep_check

ROOT = Path(__file__).resolve().parents[1]

CONFIG   = "sweeps/bank.toml"
LIMITS   = "signoff/bank.toml"
OUT      = "build/bank"
FIGURE   = "doc/curves/bank_response.png"
DOCUMENT = "doc/bank.md"
RUNNERS  = 5

CHANNELS  = {"ch0": 618.0, "ch1": 309.0, "ch2": 154.5}
CORNERS   = ("tt", "slow", "fast")
PERIODS   = 10
MODELLED  = ("ch1", "ch2")
FIGURE_DPI = 100
AC_TICKS_HZ = (20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3)

# Every sweep raises the one error of the shared module.
BankError = SweepError


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plan_runs(corners):
    runs = [{"name": "response", "bench": "bank_ac", "corner": "tt",
             "at": [f"temp={corners['tt']['temp']:g}"]}]
    for name in CORNERS:
        runs.append({"name": f"model_{name}", "bench": "bank_model", "corner": name,
                     "at": [f"temp={corners[name]['temp']:g}"]})
    tones = ",".join(f"{hz:g}" for hz in CHANNELS.values())
    runs.append({"name": "crosstalk", "bench": "bank_crosstalk", "corner": "tt",
                 "at": [f"temp={corners['tt']['temp']:g}", f"tone={tones}"], "cores": 3})
    return runs


def command_line(run):
    command = ["signoff", "sim", CONFIG, run["bench"], "--corner", run["corner"], "--samples", "0"]
    for setting in run["at"]:
        command += ["--at", setting]
    return command + ["--out", f"{OUT}/{run['name']}", "-j", str(run.get("cores", 1))]


def simulate(run):
    log = ROOT / OUT / f"{run['name']}.log"
    returncode, output = signoff_sim(run["name"], command_line(run), log, 7200)
    table = ROOT / OUT / run["name"] / "spec" / "table.md"
    missed = sweep_check(run["name"], [run["bench"]], returncode, output, log, table)
    if missed:
        print(f"note: {run['name']} missed {', '.join(missed)}, recorded, not judged here", flush=True)


# ------------------------------------------------------------------------------
# Run folders and figures
# ------------------------------------------------------------------------------

def folders(run):
    folder = ROOT / OUT / run["name"] / "spec" / run["bench"]
    found = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise BankError(f"{folder}: no run folder")
    return found


def figures_of(path, names):
    """The "name = number" lines of a log, every name required."""
    try:
        return read_figures(path, names)
    except ModelError as error:
        raise BankError(str(error)) from None


def columns(path, count):
    try:
        return read_columns(path, count)
    except MeasurementError as error:
        raise BankError(str(error)) from None


def read_response(folder):
    path = folder / "bank_ac.txt"
    data = columns(path, 6)
    outputs = [data[:, 1], data[:, 3], data[:, 5]]
    try:
        figures, _ = bank_record(data, path)
    except MeasurementError as error:
        raise BankError(str(error)) from None
    load = figures_of(folder / "run.log", ["in_cap_pf", "in_conductance_ns"])
    return {"f": data[:, 0], "mag": outputs, "figures": dict(zip(CHANNELS, figures)), "load": load}


def read_model(folder):
    names = [f"{kind}_{channel}{unit}" for channel in MODELLED
             for kind, unit in (("f0_model", "_hz"), ("f0_channel", "_hz"), ("f0_error", "_pct"),
                                ("q_model", ""), ("q_channel", ""))]
    return figures_of(folder / "command.log", names)


def read_crosstalk(folder):
    """Level at every output and its departure from the output's own gain."""
    figures = figures_of(folder / "run.log", ["gain_ch0", "gain_ch1", "gain_ch2", "tone_mvpp"])
    tone = float(folder.name.rsplit("_tone_", 1)[-1])
    path = folder / "bank_crosstalk.txt"
    data = columns(path, 6)
    result = {"tone_hz": tone, "tone_mvpp": figures["tone_mvpp"], "outputs": {}}
    for index, channel in enumerate(CHANNELS):
        try:
            level = thd(data[:, 2 * index], data[:, 2 * index + 1], tone, PERIODS)["fundamental_vpp"]
            gain = figures[f"gain_{channel}"]
            departure = deviation_db(level, 1e-3 * figures["tone_mvpp"], gain)
        except MeasurementError as error:
            raise BankError(f"{path}: {channel}: {error}") from None
        result["outputs"][channel] = {"level_mvpp": 1e3 * level, "gain_db": 20 * math.log10(gain),
                                      "departure_db": departure}
    return result


def collect(runs, views):
    results = {"model": {}, "crosstalk": []}
    for run in runs:
        for folder in folders(run):
            check_cells(folder, views)
            if run["bench"] == "bank_ac":
                results["response"] = read_response(folder)
            elif run["bench"] == "bank_model":
                results["model"][run["corner"]] = read_model(folder)
            else:
                results["crosstalk"].append(read_crosstalk(folder))
    results["crosstalk"].sort(key=lambda entry: -entry["tone_hz"])
    if [entry["tone_hz"] for entry in results["crosstalk"]] != list(CHANNELS.values()):
        raise BankError("the crosstalk runs are not one at each channel's centre")
    return results


# ------------------------------------------------------------------------------
# Figure and document
# ------------------------------------------------------------------------------

def plot_response(response):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for (channel, centre), mag in zip(CHANNELS.items(), response["mag"]):
        axes.semilogx(response["f"], 20 * np.log10(mag), label=f"{channel}, {centre:g} Hz")
    axes.set_xlim(response["f"][0], response["f"][-1])
    axes.set_ylim(-40, 5)
    axes.set_xticks(AC_TICKS_HZ)
    axes.xaxis.set_major_formatter(FuncFormatter(lambda x, _: f"{x:g}"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain, IN to OUTn (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=FIGURE_DPI)
    plt.close(figure)
    return stream.getvalue()


def table_head(header):
    return [header, "|" + "|".join("---" for _ in header.strip("|").split("|")) + "|"]


def render(results, views):
    drawn = sorted(cell for cell, view in views.items() if view == "extracted")
    drawing = sorted(cell for cell, view in views.items() if view == "schematic")
    response = results["response"]
    lines = [
        "# Bank of three channels, curves and crosstalk",
        "",
        "Generated by `make bank` (sweeps/bank.py) from runs of `signoff sim` in build/bank. "
        f"ch0's cells ({', '.join(drawn)}) are the extracted layouts, with the MIM top plates "
        "counted twice, and the lower channels' cells "
        f"({', '.join(drawing)}) their schematics with estimated wire loads.",
        "",
        "## 1 Response",
        "",
        "![Gain of the three channels against frequency](curves/bank_response.png)",
        "",
        "Figure 1. Gain from IN to each output at tt, 27 C and the nominal code (bank_ac, run "
        f"{OUT}/response).",
        "",
        "The figures of the same run are listed below.",
        "",
        *table_head("| Channel | f0 (Hz) | Lower edge (Hz) | Upper edge (Hz) | Q | Centre gain (dB) |"),
    ]
    for channel, figures in response["figures"].items():
        lines.append(f"| {channel} | {figures['f0_hz']:.2f} | {figures['f_low_hz']:.2f} | "
                     f"{figures['f_high_hz']:.2f} | {figures['q']:.3f} | {figures['peak_gain_db']:.2f} |")
    load = response["load"]
    lines += [
        "",
        f"IN carries the three channels' input OTAs. At 618 Hz their load is {load['in_cap_pf']:.2f} pF "
        f"beside {load['in_conductance_ns']:.3g} nS, from the current through the bench's 10 kOhm "
        "source resistance.",
        "",
        "## 2 Model of the lower channels",
        "",
        "The model of each lower channel is built from its own block runs (`python3 -m benches.model "
        f"--small-signal ch1 ch2`, runs {OUT}/model_CORNER) and compared with the AC run of the same "
        "channel at each corner. CI holds the error at tt.",
        "",
        *table_head("| Corner | Channel | f0, model (Hz) | f0, transistors (Hz) | Error (%) | Q, model "
                    "| Q, transistors |"),
    ]
    for corner, figures in results["model"].items():
        for channel in MODELLED:
            lines.append(f"| {corner} | {channel} | {figures[f'f0_model_{channel}_hz']:.2f} | "
                         f"{figures[f'f0_channel_{channel}_hz']:.2f} | {figures[f'f0_error_{channel}_pct']:.3f} | "
                         f"{figures[f'q_model_{channel}']:.3f} | {figures[f'q_channel_{channel}']:.3f} |")
    lines += [
        "",
        "## 3 Crosstalk",
        "",
        "A tone at each channel's centre is set for 400 mVpp at that channel's output from the "
        "small-signal gain, and the bank runs 30 ms and ten periods more (bank_crosstalk, run "
        f"{OUT}/crosstalk, tt, 27 C). Each output's level at the tone is read over the last ten "
        "periods and set against what its own small-signal gain gives for the same tone. The "
        "difference is what the shared IN, VCM, bias and supply add, with each channel's own "
        "compression at its centre.",
        "",
        *table_head("| Tone (Hz) | Output | Level (mVpp) | Own gain at the tone (dB) | Level against own gain (dB) |"),
    ]
    for entry in results["crosstalk"]:
        for channel, figures in entry["outputs"].items():
            lines.append(f"| {entry['tone_hz']:g} | {channel} | {figures['level_mvpp']:.2f} | "
                         f"{figures['gain_db']:.2f} | {figures['departure_db']:+.3f} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bank run
# ------------------------------------------------------------------------------

def make():
    _, views, corners = load_sweep(CONFIG, LIMITS, CORNERS)
    runs = plan_runs(corners)
    with ThreadPoolExecutor(RUNNERS) as pool:
        list(pool.map(simulate, runs))
    results = collect(runs, views)
    picture = plot_response(results["response"])
    document = render(results, views)
    return {FIGURE: picture, DOCUMENT: document}, f"wrote {DOCUMENT} and {FIGURE}"


def main():
    return record("bank", make)


if __name__ == "__main__":
    sys.exit(main())
