#!/usr/bin/env python3
# ==============================================================================
# model.py    Channel model at one corner against the transistors
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from string import Template

import numpy as np

from ciegm import blocks, measure, mim, model
from ciegm.cells import SCALE

ROOT = Path(__file__).resolve().parents[1]

DECKS        = ["op", "dc", "swing", "ac", "passive", "noise", "tone", "channel"]
SMALL_SIGNAL = ["op", "dc", "ac", "passive", "channel"]
TONE_HZ      = 618.0
TONE_PERIODS = 4
THD_VPP      = 0.4
LEVELS       = [0.2, 0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7]
NOISE_HZ     = np.logspace(2, np.log10(1250.0), 60)

# 3 sigma of the ota_f0 offset, 3 x 3.62 mV, from 30 samples of the extracted
# cell as first drawn (signoff sim signoff/ciegm.toml ota_f0_offset --corner tt
# --samples 30, VCM 0.45 V). The redrawn cell gave a smaller sigma in the same
# run, so the larger is kept.
LOOP_OFFSET_V = 10.86e-3

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
VCM_LINE   = re.compile(r"^\.param\s+vcm\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
CODE_LINE  = re.compile(r"^\.param\s+code\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
VOLTS      = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(m?)(?:v)?$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def volts(text, source):
    match = VOLTS.match(text.strip())
    if not match:
        raise BenchError(f"{source}: {text!r} is not a voltage")
    return float(match.group(1)) * (1e-3 if match.group(2) else 1.0)


def analog_ground(texts):
    """VCM from SIGNOFF_VCM where signoff sets it, else the one value of every deck."""
    found = {}
    for name, text in texts.items():
        values = VCM_LINE.findall(text)
        if len(values) != 1:
            raise BenchError(f"{name}.sp: {len(values)} lines of .param vcm, expected one")
        found[name] = volts(values[0], f"{name}.sp")
    if os.environ.get("SIGNOFF_VCM"):
        return volts(os.environ["SIGNOFF_VCM"], "SIGNOFF_VCM")
    if len(set(found.values())) != 1:
        raise BenchError(f"the decks disagree on VCM: {found}")
    return next(iter(found.values()))


def decks(names=DECKS, channel="ch0"):
    return {name: for_channel((ROOT / "benches" / "model" / f"{name}.sp").read_text(), channel,
                              LP_CAPACITORS.get(name, ()))
            for name in names}


# The lower channels have a capacitor of their own at each node. These
# instances of the decks stand at LP (xlp's output), every other at BP.
LP_CAPACITORS = {"op": ("xfb_int",), "passive": ("x2",)}

CELL_AT_END = re.compile(r"^(x\S+ .*\s)(ota|ota_f0|channel)\s*$", re.MULTILINE)
CAPACITOR   = re.compile(r"^((x\S+) .*\s)intcap\s*$", re.MULTILINE)
SPAN_LINE   = re.compile(r"^\.param\s+span\s*=\s*\S+\s*$", re.MULTILINE)
LOWER_SPAN_V = 0.5
CIRCUIT     = re.compile(r"(\$ROOT/circuits/)(biquad|channel)(\.spice)")
GUESSES     = re.compile(r"(\$ROOT/benches/guess_channel)(\.sp)")
CHANNEL_GUESS = re.compile(r"\{guess_(\w+?)_ch0\}")


def for_channel(text, channel, lp_instances=()):
    """A deck of ch0's cells rewritten for a lower channel of the bank."""
    if channel == "ch0":
        return text
    if channel not in SCALE:
        raise BenchError(f"{channel!r} is not a channel of the bank")
    text = CELL_AT_END.sub(lambda match: f"{match.group(1)}{match.group(2)}_{channel}", text)
    text = CAPACITOR.sub(lambda match: f"{match.group(1)}intcap_{channel}_"
                                       f"{'lp' if match.group(2) in lp_instances else 'bp'}", text)
    text = SPAN_LINE.sub(f".param span={LOWER_SPAN_V:g}", text)
    text = GUESSES.sub(lambda match: f"{match.group(1)}_{channel}{match.group(2)}", text)
    text = CHANNEL_GUESS.sub(lambda match: f"{{guess_{match.group(1)}_{channel}}}", text)
    return CIRCUIT.sub(lambda match: f"{match.group(1)}{match.group(2)}_{channel}{match.group(3)}", text)


def trim_code():
    """The code that signoff sets, else the nominal one."""
    code = os.environ.get("SIGNOFF_CODE", "")
    if not code:
        return blocks.NOMINAL_CODE
    if not re.fullmatch(r"\d+(\.0*)?", code) or not 0 <= float(code) <= 31:
        raise BenchError(f"SIGNOFF_CODE {code!r} is not a code of 0 to 31")
    return int(float(code))


def simulate(name, text, vcm, settings):
    """Write one deck with the corner's header, cells and VCM, run it, check its log."""
    directory = Path(settings["SIGNOFF_DIR"])
    deck = Template(text).safe_substitute(
        SIGNOFF_HEADER=settings["SIGNOFF_HEADER"],
        SIGNOFF_NETLIST=settings["SIGNOFF_NETLIST"],
        ROOT=str(ROOT),
    )
    if re.search(r"\$(SIGNOFF_\w+|ROOT)\b", deck):
        raise BenchError(f"{name}.sp: a path was left unset")
    deck = VCM_LINE.sub(f".param vcm={vcm:.6g}", deck)
    # A trim code that signoff sets reaches every deck with a bias bank.
    deck = CODE_LINE.sub(f".param code={trim_code()}", deck)
    (directory / f"{name}.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                         cwd=directory, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = directory / f"{name}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() + run.stderr.splitlines() if ERROR_LINE.match(line)]
    if run.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {run.returncode}"
        raise BenchError(f"{name}.sp failed: {detail}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def write_columns(path, rows, header):
    with open(path, "w") as stream:
        stream.write(f"# {header}\n")
        for row in rows:
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def harmonic(t, v, frequency, periods, order):
    """Phasor of one harmonic over the last whole periods of a record."""
    length = periods / frequency
    grid = t[-1] - length + length * np.arange(64 * periods) / (64 * periods)
    return 2.0 * np.mean(np.interp(grid, t, v) * np.exp(-2j * np.pi * order * frequency * grid))


def tone_errors(channel, directory):
    """Error of each cell's second harmonic under the tone deck, in % of the transistors'."""
    data = measure.read_columns(directory / "model_tone.txt", 10)
    t, vid = data[:, 0], data[:, 1]
    drive = lambda time: float(np.interp(time, t, vid))  # noqa: E731
    errors = {}
    for column, name in zip((3, 5, 7, 9), ("input", "damping", "forward", "feedback")):
        cell = getattr(channel, name)
        measured = harmonic(t, data[:, column], TONE_HZ, TONE_PERIODS, 2)
        for label, variant in (("", cell), ("_fixed_lag", replace(cell, tail=0.0))):
            modelled = harmonic(t, model.cell_tone(variant, drive, t), TONE_HZ, TONE_PERIODS, 2)
            errors[f"{name}{label}"] = 100.0 * abs(modelled - measured) / abs(measured)
    return errors


def loop_offsets(channel):
    """THD at THD_VPP with xlp and xfb moved by LOOP_OFFSET_V in each case."""
    cases = model.offset_cases(channel, LOOP_OFFSET_V)
    return {name: model.distortion_at(case, THD_VPP, TONE_HZ, passes=1)[0] for name, case in cases.items()}


def counted_once(settings):
    """The cells of the corner with the met4-over-met3 term under the MIM top
    plates, which the extraction counts twice, taken out of an extracted
    intcap (ciegm/mim.py); a schematic intcap carries none and is kept."""
    directory = Path(settings["SIGNOFF_DIR"])
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    try:
        if mim.plate_capacitors(netlist)[1]:
            netlist, removed = mim.shielded(netlist,
                                            mim.shielded_area(ROOT / "build/layout/intcap.gds"))
        else:
            removed = 0.0
    except mim.MimError as error:
        raise BenchError(f"intcap: {error}") from None
    (directory / "cells_counted_once.spice").write_text(netlist)
    return {**settings, "SIGNOFF_NETLIST": str(directory / "cells_counted_once.spice")}, removed


def small_signal(channels):
    """Centre frequency of each lower channel's model against its transistors,
    each from its own block runs in a folder of its own."""
    settings = environment()
    top = Path(settings["SIGNOFF_DIR"])
    printed = []
    for name in channels:
        directory = top / name
        directory.mkdir(exist_ok=True)
        local = {**settings, "SIGNOFF_DIR": str(directory)}
        texts = decks(SMALL_SIGNAL, name)
        vcm = analog_ground(texts)
        for deck, text in texts.items():
            simulate(deck, text, vcm, local)
        channel = blocks.channel(directory, float(settings["SIGNOFF_TEMP"]), trim_code(),
                                 scale=SCALE[name], small_signal=True)
        figures = model.bandpass(channel)
        data = measure.read_columns(directory / "model_channel.txt", 2)
        transistors = measure.bandpass(data[:, 0], data[:, 1])
        error = 100.0 * abs(figures["f0_hz"] - transistors["f0_hz"]) / transistors["f0_hz"]
        printed += [
            (f"f0_model_{name}_hz",        figures["f0_hz"],               "{:.3f}"),
            (f"f0_channel_{name}_hz",      transistors["f0_hz"],           "{:.3f}"),
            (f"f0_error_{name}_pct",       error,                          "{:.4f}"),
            (f"q_model_{name}",            figures["q"],                   "{:.4f}"),
            (f"q_channel_{name}",          transistors["q"],               "{:.4f}"),
            (f"peak_gain_model_{name}_db", figures["peak_gain_db"],        "{:.4f}"),
            (f"gm_ota_{name}_ns",          1e9 * channel.gm["input"],      "{:.3f}"),
            (f"gm_ota_f0_{name}_ns",       1e9 * channel.gm["forward"],    "{:.3f}"),
            (f"lag_ota_{name}_us",         1e6 * channel.input.lag,        "{:.3f}"),
            (f"c_bp_{name}_pf",            1e12 * channel.c_bp,            "{:.4f}"),
            (f"c_lp_{name}_pf",            1e12 * channel.c_lp,            "{:.4f}"),
        ]
    return printed


def main(argv):
    # python3 -m benches.model --small-signal ch1 ch2: the lower channels' centre frequencies
    if argv[:1] == ["--small-signal"]:
        try:
            if not argv[1:]:
                raise BenchError("--small-signal names no channel")
            printed = small_signal(argv[1:])
        except (BenchError, model.ModelError, measure.MeasurementError, OSError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        for name, value, form in printed:
            print(f"{name} = {form.format(value)}")
        return 0
    if argv:
        print(f"model: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 1

    try:
        settings = environment()
        directory = Path(settings["SIGNOFF_DIR"])
        settings, removed = counted_once(settings)
        texts = decks()
        vcm = analog_ground(texts)
        for name, text in texts.items():
            simulate(name, text, vcm, settings)

        channel = blocks.channel(directory, float(settings["SIGNOFF_TEMP"]), trim_code())
        figures = model.bandpass(channel)
        data = measure.read_columns(directory / "model_channel.txt", 2)
        transistors = measure.bandpass(data[:, 0], data[:, 1])

        thd_pct, _ = model.distortion_at(channel, THD_VPP, TONE_HZ)
        sweep = [model.distortion_at(channel, level, TONE_HZ, passes=1) for level in LEVELS]
        level = model.thd_limit_level(channel, TONE_HZ)
        noise = model.integrated_noise(channel)
        density = model.noise_density(channel, NOISE_HZ)
        offsets = loop_offsets(channel)
        tones = tone_errors(channel, directory)
        _, thd_offset = model.worst(offsets)
    except (BenchError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    write_columns(directory / "model_thd.txt",
                  [(1e3 * out_vpp, thd) for thd, out_vpp in sweep], "out_mvpp thd_pct")
    write_columns(directory / "model_noise.txt", zip(NOISE_HZ, density), "frequency_hz density_v_rthz")

    f0_error = 100.0 * abs(figures["f0_hz"] - transistors["f0_hz"]) / transistors["f0_hz"]
    gm = channel.gm
    printed = [
        ("f0_model_hz",          figures["f0_hz"],                 "{:.3f}"),
        ("f0_channel_hz",        transistors["f0_hz"],             "{:.3f}"),
        ("f0_error_pct",         f0_error,                         "{:.4f}"),
        ("q_model",              figures["q"],                     "{:.4f}"),
        ("q_channel",            transistors["q"],                 "{:.4f}"),
        ("peak_gain_model_db",   figures["peak_gain_db"],          "{:.4f}"),
        ("f_low_model_hz",       figures["f_low_hz"],              "{:.3f}"),
        ("f_high_model_hz",      figures["f_high_hz"],             "{:.3f}"),
        ("thd_model_pct",        thd_pct,                          "{:.4f}"),
        ("thd_limit_level_mvpp", 1e3 * level,                      "{:.1f}"),
        ("vn_model_uvrms",       1e6 * noise,                      "{:.2f}"),
        ("dr_db",                model.dynamic_range_db(level, noise), "{:.2f}"),
        ("gm_ota_ns",            1e9 * gm["input"],                "{:.3f}"),
        ("gm_ota_f0_ns",         1e9 * gm["forward"],              "{:.3f}"),
        ("lag_ota_us",           1e6 * channel.input.lag,          "{:.3f}"),
        ("c1_pf",                1e12 * channel.bp.capacitor,      "{:.4f}"),
        ("r1_kohm",              1e-3 * channel.bp.resistor,       "{:.2f}"),
        ("c_bp_pf",              1e12 * channel.c_bp,              "{:.4f}"),
        ("c_lp_pf",              1e12 * channel.c_lp,              "{:.4f}"),
    ]
    printed += [(f"thd_offset_{name}_pct", value, "{:.4f}") for name, value in offsets.items()]
    printed += [("thd_model_offset_pct", thd_offset, "{:.4f}"), ("vcm_v", vcm, "{:.4f}"),
                ("mim_removed_ff", removed * 1e15, "{:.2f}")]
    printed += [(f"tone_h2_error_{name}_pct", value, "{:.1f}") for name, value in tones.items()]
    for name, value, form in printed:
        print(f"{name} = {form.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
