#!/usr/bin/env python3
# ==============================================================================
# offsets.py    Offset of every OTA over 100 mismatch samples
# ==============================================================================

import re
import sys
from pathlib import Path

from ciegm.blocks import read_figures
from ciegm.measure import MeasurementError, three_sigma
from ciegm.model import ModelError
from ciegm.sweep import SweepError, cell_views, check_cells, load_with_includes, record, signoff_sim
from ciegm.sweep import check_output as sweep_check

ROOT = Path(__file__).resolve().parents[1]

OUT     = "build/offsets"
RESULT  = "build/offsets/offsets.txt"
CORNER  = "tt"
SAMPLES = 100
CORES   = 3

# One signoff sim a configuration
RUNS = {
    "ciegm": ("signoff/ciegm.toml", ["ota_offset", "ota_f0_offset"]),
    "bank":  ("signoff/bank.toml",  ["bank_offset_ch1", "bank_offset_ch2"]),
}

OTAS = [
    # name          run      bench              figure
    ("ota",         "ciegm", "ota_offset",      "vos_mv"),
    ("ota_f0",      "ciegm", "ota_f0_offset",   "vos_mv"),
    ("ota_ch1",     "bank",  "bank_offset_ch1", "vos_ota_ch1_mv"),
    ("ota_f0_ch1",  "bank",  "bank_offset_ch1", "vos_ota_f0_ch1_mv"),
    ("ota_ch2",     "bank",  "bank_offset_ch2", "vos_ota_ch2_mv"),
    ("ota_f0_ch2",  "bank",  "bank_offset_ch2", "vos_ota_f0_ch2_mv"),
]

SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command_line(name):
    config, benches = RUNS[name]
    return ["signoff", "sim", config, *benches, "--corner", CORNER, "--samples", str(SAMPLES),
            "--out", f"{OUT}/{name}", "-j", str(CORES)]


def simulate(name):
    log = Path(OUT) / f"{name}.log"
    returncode, output = signoff_sim(name, command_line(name), log, None)
    table = ROOT / OUT / name / "spec" / "table.md"
    missed = sweep_check(name, RUNS[name][1], returncode, output, log, table)
    if missed:
        print(f"note: {name} missed {', '.join(missed)}, not judged here (see {log})", flush=True)


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def sample_folders(folder, count):
    """The run folder of each sample, in order, exactly samples 1 to count."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SweepError(f"{folder}: no such folder")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if not path.is_dir() or not match:
            raise SweepError(f"{path}: not a sample at {CORNER}")
        found[int(match.group(1))] = path
    expected = set(range(1, count + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise SweepError(f"{folder}: {len(found)} samples, expected {count}"
                         + (f", without {missing[:5]}" if missing else "")
                         + (f", with {extra[:5]} beyond" if extra else ""))
    return [found[number] for number in sorted(found)]


def sample_values(folders, figure):
    values = []
    for folder in folders:
        try:
            values.append(read_figures(Path(folder) / "run.log", [figure])[figure])
        except ModelError as error:
            raise SweepError(str(error)) from None
    return values


def offset_line(name, values, count):
    try:
        value = three_sigma(values, count)
    except MeasurementError as error:
        raise SweepError(f"{name}: {error}") from None
    return f"{name} 3sigma = {value:.2f} mV over {count} samples"


def collect(out, views, count=SAMPLES):
    lines = []
    for name, run, bench, figure in OTAS:
        folders = sample_folders(Path(out) / run / "spec" / bench, count)
        for folder in folders:
            check_cells(folder, views[run])
        lines.append(offset_line(name, sample_values(folders, figure), count))
    return lines


# ------------------------------------------------------------------------------
# Offset run
# ------------------------------------------------------------------------------

def make():
    views = {name: cell_views(load_with_includes(config), config) for name, (config, _) in RUNS.items()}
    for name in RUNS:
        simulate(name)
    lines = collect(ROOT / OUT, views)
    print("\n".join(lines))
    return {RESULT: "\n".join(lines) + "\n"}, f"wrote {RESULT}"


def main():
    return record("offsets", make)


if __name__ == "__main__":
    sys.exit(main())
