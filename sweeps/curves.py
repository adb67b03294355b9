#!/usr/bin/env python3
# ==============================================================================
# curves.py    Typical curves of the ciegm channel, plotted
# ==============================================================================

import io
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FuncFormatter, NullFormatter

from ciegm.measure import MeasurementError, bandpass, gm_at_zero, gm_curve, read_columns, thd
from ciegm.sweep import SweepError, bench_names, check_cells, corner_rows, listing, load_sweep, record, signoff_sim, \
    spice_number
from ciegm.sweep import check_output as sweep_check

ROOT = Path(__file__).resolve().parents[1]

CONFIG   = "sweeps/curves.toml"
LIMITS   = "signoff/ciegm.limits.toml"
OUT      = "build/curves"
FIGURES  = "doc/curves"
DOCUMENT = "doc/curves.md"
CORES    = 3

CORNERS        = ("tt", "slow", "fast")
IREF_NA        = (50, 75, 100, 125, 150, 175, 200)
NOMINAL_NA     = 100
NOMINAL_CODE   = 17
LEVELS_MVPP    = (200, 300, 400, 500, 600, 700)
TONE_HZ        = 618.0
THD_LIMIT_PCT  = 2.0
AC_BAND_HZ     = (50.0, 20e3)
NOISE_BAND_HZ  = (100.0, 1250.0)
AC_TICKS_HZ    = (50, 100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3)
NOISE_TICKS_HZ = (100, 200, 300, 500, 700, 1e3, 1250)
THD_TICKS_PCT  = (0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
MODEL_BENCH    = "model"
MODEL_THD      = ("model_thd.txt", ("out_mvpp", "thd_pct"))
MODEL_NOISE    = ("model_noise.txt", ("frequency_hz", "density_v_rthz"))

FIGURE_SIZE      = (6.4, 4.0)
FIGURE_DPI       = 100
MAX_FIGURE_BYTES = 80_000

EXTRACTED = "extracted cells"
MODEL     = "model"



# Every sweep raises the one error of the shared module.
CurveError = SweepError


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sweep_text(values, unit=""):
    return ",".join(f"{value:g}{unit}" for value in values)


def plan_runs(corners):
    runs = [{"name": MODEL_BENCH, "benches": [MODEL_BENCH], "corner": "tt", "at": []}]
    for name in CORNERS:
        benches = ["channel_ac", "ota_dc"] + (["channel_noise"] if name == "tt" else [])
        # the nominal code, in place of the code extremes that rows of channel_ac ask for
        runs.append({"name": name, "benches": benches, "corner": name,
                     "at": [f"temp={corners[name]['temp']:g}", f"code={NOMINAL_CODE}"]})
    runs.append({"name": "iref", "benches": ["channel_iref"], "corner": "tt",
                 "at": [f"iref={sweep_text(IREF_NA, 'n')}"]})
    runs.append({"name": "level", "benches": ["channel_thd_level"], "corner": "tt",
                 "at": [f"out_mvpp={sweep_text(LEVELS_MVPP)}"]})
    return runs


def command_line(run):
    command = ["signoff", "sim", CONFIG, *run["benches"], "--corner", run["corner"]]
    for setting in run["at"]:
        command += ["--at", setting]
    return command + ["--out", f"{OUT}/{run['name']}", "-j", str(CORES)]


def check_output(run, returncode, output, log):
    table = ROOT / OUT / run["name"] / "spec" / "table.md"
    return sweep_check(run["name"], run["benches"], returncode, output, log, table)


def simulate(run):
    log = Path(OUT) / f"{run['name']}.log"
    returncode, output = signoff_sim(run["name"], command_line(run), log, 3600)
    missed = check_output(run, returncode, output, log)
    if missed:
        print(f"note: {len(missed)} rows missed at {run['corner']}, not judged by the curves (see {log})",
              flush=True)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folders(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such folder")
    folders = sorted(path for path in folder.iterdir() if path.is_dir())
    if not folders:
        raise CurveError(f"{folder}: no run folder")
    return folders


def single_folder(out, bench):
    folders = run_folders(out, bench)
    if len(folders) != 1:
        names = ", ".join(path.name for path in folders)
        raise CurveError(f"{Path(out) / 'spec' / bench}: {len(folders)} run folders ({names}), expected one")
    return folders[0]


def sweep_folders(out, bench, corner, parameter, values):
    """Run folder of each swept value, named CORNER_PARAMETER_VALUE by signoff."""
    prefix = f"{corner}_{parameter}_"
    found = {}
    for folder in run_folders(out, bench):
        if not folder.name.startswith(prefix):
            raise CurveError(f"{folder}: not a run of {parameter} at {corner}")
        found[spice_number(folder.name[len(prefix):])] = folder

    folders = []
    for value in values:
        match = [key for key in found if math.isclose(key, value, rel_tol=1e-6)]
        if len(match) != 1:
            raise CurveError(f"{Path(out) / 'spec' / bench}: {len(match)} runs at {parameter} = {value:g}")
        folders.append(found.pop(match[0]))
    if found:
        raise CurveError(f"{Path(out) / 'spec' / bench}: runs at {parameter} = "
                         f"{', '.join(f'{key:g}' for key in found)} were not asked for")
    return folders


def columns(path, count=2):
    try:
        return read_columns(path, count)
    except MeasurementError as error:
        raise CurveError(str(error)) from None


def ascending(path, data):
    if data.shape[0] < 2 or not np.all(np.diff(data[:, 0]) > 0):
        raise CurveError(f"{path}: first column is not strictly increasing")
    return data


# A sweep by decades stops at its last point below the stop frequency, so a
# curve that ends less than one step short of the band still covers it.
def covers(path, x, low, high, unit):
    if x[0] > low * (1 + 1e-6) or x[-1] * x[-1] / x[-2] < high * (1 - 1e-6):
        raise CurveError(f"{path}: runs {x[0]:g} to {x[-1]:g} {unit}, short of {low:g} to {high:g} {unit}")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def gm_nanosiemens(vid, iout):
    vid, gm = gm_curve(vid, iout)
    return 1e3 * vid, 1e9 * gm


def loglog_interp(x, xs, ys):
    """y at x on the curve (xs, ys), straight between points in log-log, or None outside it."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if np.any(xs <= 0) or np.any(ys <= 0) or not np.all(np.diff(xs) > 0):
        raise CurveError("log-log interpolation needs positive, increasing points")
    if not xs[0] <= x <= xs[-1]:
        return None
    return float(np.exp(np.interp(math.log(x), np.log(xs), np.log(ys))))


def level_at(limit, levels, values):
    """Lowest level at which the curve first reaches the limit, or None."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    above = np.nonzero(values >= limit)[0]
    if above.size == 0:
        return None
    k = above[0]
    if k == 0:
        return None if values[0] > limit else float(levels[0])
    fraction = math.log(limit / values[k - 1]) / math.log(values[k] / values[k - 1])
    return float(math.exp(math.log(levels[k - 1]) + fraction * math.log(levels[k] / levels[k - 1])))


def measure(function, path, *args):
    try:
        return function(*args)
    except MeasurementError as error:
        raise CurveError(f"{path}: {error}") from None


def read_ac(folder, name):
    path = Path(folder) / f"{name}.txt"
    data = ascending(path, columns(path))
    covers(path, data[:, 0], *AC_BAND_HZ, "Hz")
    return {"f": data[:, 0], "mag": data[:, 1], **measure(bandpass, path, data[:, 0], data[:, 1])}


def read_gm(folder):
    path = Path(folder) / "ota_dc.txt"
    data = columns(path)
    vid_mv, gm_ns = measure(gm_nanosiemens, path, data[:, 0], data[:, 1])
    return {"vid_mv": vid_mv, "gm_ns": gm_ns,
            "gm0_ns": measure(gm_at_zero, path, vid_mv, gm_ns)}


def noise_curve(path, data):
    data = ascending(path, data)
    covers(path, data[:, 0], *NOISE_BAND_HZ, "Hz")
    if np.any(data[:, 1] <= 0):
        raise CurveError(f"{path}: noise density is not positive")
    return {"f": data[:, 0], "nv": 1e9 * data[:, 1]}


def read_thd(folder):
    path = Path(folder) / "channel_thd_level.txt"
    data = columns(path)
    result = measure(thd, path, data[:, 0], data[:, 1], TONE_HZ)
    return {"thd_pct": result["thd_pct"], "out_mvpp": 1e3 * result["fundamental_vpp"]}


# The model bench heads its files with a comment that names the columns, so
# the names are checked and the line is left out before the numbers are read.
def model_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file, so the model bench left no curve")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if lines and lines[0].startswith("#"):
        if lines[0][1:].split() != list(names):
            raise CurveError(f"{path}: columns {lines[0][1:].strip()!r}, expected {' '.join(names)}")
        lines = lines[1:]
    try:
        data = np.array([[float(token) for token in line.split()] for line in lines])
    except ValueError:
        raise CurveError(f"{path}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise CurveError(f"{path}: not {len(names)} columns of numbers")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: NaN or infinite value")
    return data


def read_model_thd(path):
    path = Path(path)
    data = ascending(path, model_columns(path, MODEL_THD[1]))
    if np.any(data <= 0):
        raise CurveError(f"{path}: amplitude and THD must be positive")
    return {"out_mvpp": data[:, 0], "thd_pct": data[:, 1]}


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def collect(out, views):
    out = Path(out)
    results = {"corners": {}}

    for name in CORNERS:
        ac = single_folder(out / name, "channel_ac")
        dc = single_folder(out / name, "ota_dc")
        for folder in (ac, dc):
            check_cells(folder, views)
        results["corners"][name] = {"ac": read_ac(ac, "channel_ac"), "gm": read_gm(dc)}

    noise = single_folder(out / "tt", "channel_noise")
    check_cells(noise, views)
    results["noise"] = noise_curve(noise / "channel_noise.txt", columns(noise / "channel_noise.txt"))

    results["iref"] = []
    for value, folder in zip(IREF_NA, sweep_folders(out / "iref", "channel_iref", "tt", "iref",
                                                    [1e-9 * value for value in IREF_NA])):
        check_cells(folder, views)
        results["iref"].append({"iref_na": value, **read_ac(folder, "channel_iref")})

    results["level"] = []
    for value, folder in zip(LEVELS_MVPP, sweep_folders(out / "level", "channel_thd_level", "tt",
                                                        "out_mvpp", LEVELS_MVPP)):
        check_cells(folder, views)
        results["level"].append({"target_mvpp": value, **read_thd(folder)})
    measured = [entry["out_mvpp"] for entry in results["level"]]
    if not np.all(np.diff(measured) > 0):
        raise CurveError(f"{out / 'level'}: output levels {measured} do not rise with the target")
    return results


def collect_model(out):
    folder = single_folder(out, MODEL_BENCH)
    noise = folder / MODEL_NOISE[0]
    return {"model_thd":   read_model_thd(folder / MODEL_THD[0]),
            "model_noise": noise_curve(noise, model_columns(noise, MODEL_NOISE[1]))}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def frequency_ticks(axes, ticks):
    axes.set_xticks(ticks, [f"{tick / 1e3:g}k" if tick >= 1e3 else f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)


def png_bytes(figure, name):
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > MAX_FIGURE_BYTES:
        raise CurveError(f"{name}: {len(data)} bytes, more than {MAX_FIGURE_BYTES}")
    return data


def plot_ac(results):
    figure, axes = new_figure(f"Channel gain, tt, slow and fast ({EXTRACTED})", "Frequency (Hz)", "Gain (dB)")
    for name in CORNERS:
        ac = results["corners"][name]["ac"]
        axes.semilogx(ac["f"], 20 * np.log10(ac["mag"]), linewidth=1.2,
                      label=f"{name}, f0 = {ac['f0_hz']:.0f} Hz")
    axes.set_xlim(*AC_BAND_HZ)
    frequency_ticks(axes, AC_TICKS_HZ)
    axes.axhline(-3.0103, color="grey", linewidth=0.8, linestyle=":")
    axes.legend(fontsize=8)
    return png_bytes(figure, "ac_response.png")


def plot_gm(results):
    figure, axes = new_figure(f"OTA transconductance, tt, slow and fast ({EXTRACTED})",
                              "Differential input (mV)", "Gm (nS)")
    for name in CORNERS:
        gm = results["corners"][name]["gm"]
        axes.plot(gm["vid_mv"], gm["gm_ns"], linewidth=1.2, label=name)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    return png_bytes(figure, "ota_gm.png")


def plot_thd(results):
    figure, axes = new_figure(f"THD at 618 Hz, tt ({EXTRACTED} and {MODEL})",
                              "Output amplitude (mVpp)", "THD (%)")
    level = results["level"]
    axes.semilogy([entry["out_mvpp"] for entry in level], [entry["thd_pct"] for entry in level],
                  marker="o", markersize=4, linewidth=1.2, label=EXTRACTED)
    model = results["model_thd"]
    axes.semilogy(model["out_mvpp"], model["thd_pct"], marker="x", markersize=4, linewidth=1.2,
                  linestyle="--", label=MODEL)
    axes.axhline(THD_LIMIT_PCT, color="grey", linewidth=0.8, linestyle=":", label=f"{THD_LIMIT_PCT:g} %")
    low, high = axes.get_ylim()
    axes.set_yticks([tick for tick in THD_TICKS_PCT if low <= tick <= high])
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.legend(fontsize=8)
    return png_bytes(figure, "thd_level.png")


def plot_noise(results):
    figure, axes = new_figure(f"Output noise density, tt ({EXTRACTED} and {MODEL})",
                              "Frequency (Hz)", "Noise density (nV/\u221aHz)")
    for key, label, style in (("noise", EXTRACTED, "-"), ("model_noise", MODEL, "--")):
        noise = results[key]
        inside = (noise["f"] >= NOISE_BAND_HZ[0] * (1 - 1e-6)) & (noise["f"] <= NOISE_BAND_HZ[1] * (1 + 1e-6))
        axes.semilogx(noise["f"][inside], noise["nv"][inside], linewidth=1.2, linestyle=style, label=label)
    axes.set_xlim(*NOISE_BAND_HZ)
    frequency_ticks(axes, NOISE_TICKS_HZ)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    return png_bytes(figure, "noise_density.png")


def nominal_f0(results):
    return next(entry["f0_hz"] for entry in results["iref"] if entry["iref_na"] == NOMINAL_NA)


def plot_iref(results):
    figure, axes = new_figure(f"Centre frequency against IREF, tt ({EXTRACTED})",
                              "IREF (nA)", "Centre frequency (Hz)")
    iref = np.array([entry["iref_na"] for entry in results["iref"]], dtype=float)
    f0 = np.array([entry["f0_hz"] for entry in results["iref"]])
    axes.plot(iref, f0, marker="o", markersize=5, linewidth=1.2, label="simulated")
    axes.plot(iref, nominal_f0(results) * iref / NOMINAL_NA, color="grey", linewidth=0.8,
              linestyle=":", label=f"proportional to IREF from {NOMINAL_NA} nA")
    axes.set_xticks(iref)
    axes.legend(fontsize=8)
    return png_bytes(figure, "f0_iref.png")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def view_sentence(views):
    drawn = [cell for cell, view in views.items() if view == "extracted"]
    rest = [cell for cell, view in views.items() if view != "extracted"]
    sentence = (f"Every transistor curve was simulated on the extracted netlists of {listing(drawn)}"
                if drawn else "Every transistor curve was simulated on the schematics")
    if drawn and rest:
        sentence += f", together with the schematic{'s' if len(rest) > 1 else ''} of {listing(rest)}"
    return sentence + ". These curves are labelled \"extracted cells\" in the figures."


def table_head(header):
    return [header, "|" + "|".join("-" * len(cell) for cell in header.split("|")[1:-1]) + "|"]


def limit_text(level, curve):
    return f"outside the {curve}" if level is None else f"{level:.0f} mVpp"


def render(runs, results, corners, views):
    model = results["model_thd"]
    lines = [
        "# Typical curves of the ciegm channel",
        "",
        "The ciegm channel is a Gm-C band-pass filter of Krummenacher linearized OTAs on SKY130 "
        "1.8 V devices, centred at 618 Hz with a pass band of 437 to 875 Hz and unity centre gain. "
        "Its typical curves are given here. This document and the figures in doc/curves are "
        "generated by sweeps/curves.py and are not part of CI.",
        "",
        "## 1 Run",
        "",
        "The figures and tables were made by one run of the following commands, in this order.",
        "",
        "```",
        *(" ".join(command_line(run)) for run in runs),
        "```",
        "",
        view_sentence(views) + " The model curves come from the model bench, the Python model of "
        "the channel with its parameters taken from block runs of the same cells at tt, and are "
        "labelled \"model\".",
        "",
        "The corners are defined as follows. Each corner was run at its own temperature.",
        "",
        *table_head("| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |"),
        *corner_rows(corners, CORNERS, temperature=True),
    ]

    lines += [
        "",
        "## 2 Frequency response",
        "",
        "![Channel gain against frequency](curves/ac_response.png)",
        "",
        "Figure 1. Channel gain at tt, slow and fast, extracted cells "
        f"(channel_ac, runs {OUT}/tt, {OUT}/slow and {OUT}/fast).",
        "",
        "The band-pass figures of each corner are listed below, with the reference current at 100 nA.",
        "",
        *table_head("| Corner | f0 (Hz) | Centre gain (dB) | Lower edge (Hz) | Upper edge (Hz) | Q |"),
    ]
    for name in CORNERS:
        ac = results["corners"][name]["ac"]
        lines.append(f"| {name} | {ac['f0_hz']:.1f} | {ac['peak_gain_db']:.2f} | {ac['f_low_hz']:.1f} "
                     f"| {ac['f_high_hz']:.1f} | {ac['q']:.3f} |")

    lines += [
        "",
        "## 3 OTA transconductance",
        "",
        "![Gm of the ota against differential input](curves/ota_gm.png)",
        "",
        "Figure 2. Gm of the ota against differential input at tt, slow and fast, extracted cells "
        f"(ota_dc, runs {OUT}/tt, {OUT}/slow and {OUT}/fast). Gm is the derivative of the output "
        "current, with the output held at VCM (0.50 V).",
        "",
        "The transconductance at zero input is listed below.",
        "",
        *table_head("| Corner | Gm at zero input (nS) |"),
    ]
    for name in CORNERS:
        lines.append(f"| {name} | {results['corners'][name]['gm']['gm0_ns']:.1f} |")

    iref = results["iref"]
    lines += [
        "",
        "## 4 Bias tuning",
        "",
        "![Centre frequency against IREF](curves/f0_iref.png)",
        "",
        f"Figure 3. Centre frequency against the reference current at tt, extracted cells "
        f"(channel_iref, run {OUT}/iref). The dotted line is proportional to IREF from the "
        f"{NOMINAL_NA} nA point.",
        "",
        f"The band-pass figures at each reference current are listed below. From {iref[0]['iref_na']:g} "
        f"to {iref[-1]['iref_na']:g} nA the centre frequency rises by a factor of "
        f"{iref[-1]['f0_hz'] / iref[0]['f0_hz']:.2f}, against {iref[-1]['iref_na'] / iref[0]['iref_na']:g} "
        "for a law proportional to IREF.",
        "",
        *table_head(f"| IREF (nA) | f0 (Hz) | f0 relative to {NOMINAL_NA} nA | Centre gain (dB) | Q |"),
    ]
    for entry in iref:
        relative = entry["f0_hz"] / nominal_f0(results)
        lines.append(f"| {entry['iref_na']:g} | {entry['f0_hz']:.1f} | {relative:.3f} "
                     f"| {entry['peak_gain_db']:.2f} | {entry['q']:.3f} |")

    transistor_limit = level_at(THD_LIMIT_PCT, [entry["out_mvpp"] for entry in results["level"]],
                                [entry["thd_pct"] for entry in results["level"]])
    model_limit = level_at(THD_LIMIT_PCT, model["out_mvpp"], model["thd_pct"])
    lines += [
        "",
        "## 5 Distortion",
        "",
        "![THD against output amplitude](curves/thd_level.png)",
        "",
        "Figure 4. THD at 618 Hz against output amplitude at tt, extracted cells "
        f"(channel_thd_level, run {OUT}/level) and model (run {OUT}/{MODEL_BENCH}).",
        "",
        "The tone of each transistor run is set for a target level and corrected once for Gm "
        "compression, so the level reached falls short of the target at the top of the range. THD "
        "and level are measured on the last 10 periods of each run. The model THD is read "
        "from the model curve at the level reached, straight between its points in log-log.",
        "",
        *table_head("| Target (mVpp) | Level (mVpp) | THD, extracted cells (%) | THD, model (%) |"),
    ]
    for entry in results["level"]:
        modelled = loglog_interp(entry["out_mvpp"], model["out_mvpp"], model["thd_pct"])
        lines.append(f"| {entry['target_mvpp']:g} | {entry['out_mvpp']:.1f} | {entry['thd_pct']:.3f} "
                     f"| {'outside the model curve' if modelled is None else f'{modelled:.3f}'} |")
    lines += [
        "",
        f"The output amplitude at {THD_LIMIT_PCT:g} % THD is {limit_text(transistor_limit, 'sweep')} "
        f"on the extracted cells and {limit_text(model_limit, 'model curve')} on the model.",
    ]

    noise, modelled = results["noise"], results["model_noise"]
    lines += [
        "",
        "## 6 Output noise",
        "",
        "![Output noise density against frequency](curves/noise_density.png)",
        "",
        "Figure 5. Output noise density at tt, extracted cells "
        f"(channel_noise, run {OUT}/tt) and model (run {OUT}/{MODEL_BENCH}), both from "
        f"{noise['f'][0]:.0f} to {noise['f'][-1]:.0f} Hz.",
        "",
        "The density at the centre frequency is listed below.",
        "",
        *table_head("| Netlist | Density at 618 Hz (nV/\u221aHz) |"),
        f"| extracted cells | {np.interp(TONE_HZ, noise['f'], noise['nv']):.0f} |",
        f"| model | {np.interp(TONE_HZ, modelled['f'], modelled['nv']):.0f} |",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Curve run
# ------------------------------------------------------------------------------

def make():
    files, views, corners = load_sweep(CONFIG, LIMITS, CORNERS)
    if MODEL_BENCH not in bench_names(files):
        raise CurveError(f"{CONFIG}: no {MODEL_BENCH} bench in it or its includes, "
                         "so the model curves cannot be made")
    runs = plan_runs(corners)

    for run in runs:
        simulate(run)

    results = collect(ROOT / OUT, views) | collect_model(ROOT / OUT / MODEL_BENCH)
    figures = {
        "ac_response.png":   plot_ac(results),
        "ota_gm.png":        plot_gm(results),
        "thd_level.png":     plot_thd(results),
        "noise_density.png": plot_noise(results),
        "f0_iref.png":       plot_iref(results),
    }
    document = render(runs, results, corners, views)
    files = {f"{FIGURES}/{name}": data for name, data in figures.items()}
    return files | {DOCUMENT: document}, f"wrote {DOCUMENT} and {len(figures)} figures in {FIGURES}"


def main():
    return record("curves", make)


if __name__ == "__main__":
    sys.exit(main())
