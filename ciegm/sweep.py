# ==============================================================================
# sweep.py    Configuration, cell views, corners and SPICE numbers of the sweeps
# ==============================================================================
"""What every sweep under sweeps/ reads in the same way: a TOML file with
the files that it includes, the view that signoff gives each cell and the
view that a run took, the rows that a run missed, the settings of the
corners of a limits file and a SPICE number. Also how a sweep runs signoff
sim and writes what it made."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
CELL_TITLE  = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")
FIGURE_LINE = re.compile(r"^\s*\w+=\S+(\(sigma \S+\))?\s*$")
MORE_FIGURES = re.compile(r" and \d+ more( \(see [^)]*\))?\s*$")


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: cannot be read ({error})") from None


def load_with_includes(path, root=ROOT):
    """Every file of a configuration as (path, data), the named one first, as
    signoff reads them."""
    files, pending = [], [Path(path)]
    while pending:
        current = pending.pop(0)
        data = load_toml(root / current)
        files.append((current, data))
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return files


# A [[cell]] layout key overrides the library's, and an empty one keeps the schematic.
def layouts(files):
    """The layout of each cell of the [library], an empty string for none."""
    cells, layout, own = [], "", {}
    for _, data in files:
        library = data.get("library", {})
        cells += library.get("cells", [])
        layout = library.get("layout", layout)
        for cell in data.get("cell", []):
            if "layout" in cell:
                own[cell["name"]] = cell["layout"]
    return {cell: own.get(cell, layout) for cell in cells}


def cell_views(files, config):
    views = layouts(files)
    if not views:
        raise SweepError(f"{config}: no [library] cells")
    return {cell: ("extracted" if layout else "schematic") for cell, layout in views.items()}


def drawn_cells(files):
    return [cell for cell, layout in layouts(files).items() if layout]


def missed_rows(path):
    """Rows that signoff judged missed, from its table.md."""
    path = Path(path)
    if not path.is_file():
        return []
    missed = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[-1].startswith("missed"):
            missed.append(cells[0])
    return missed


# Each run line of signoff sim reads "BENCH WHERE: name=value, ...", or
# "name=low..high(sigma s)" over mismatch samples. Any other text after the
# colon is a failed deck or post, even where a missed row has already made
# the exit status 1.
def check_output(name, benches, returncode, output, log, table):
    """The rows missed in a signoff sim run whose every bench gave its
    figures; a failed bench or any other failure raises."""
    for line in output.splitlines():
        bench = line.split(" ", 1)[0]
        if bench not in benches or ": " not in line:
            continue
        # signoff shortens a long line to its first figures and "and N more".
        figures = MORE_FIGURES.sub("", line.split(": ", 1)[1]).split(", ")
        if not all(FIGURE_LINE.match(figure) for figure in figures):
            raise SweepError(f"{name}: {line.strip()} (see {log})")
    if "not measured" in output:
        raise SweepError(f"{name}: a bench gave no value (see {log})")
    if returncode == 0:
        return []
    missed = missed_rows(table)
    if returncode != 1 or not missed:
        raise SweepError(f"{name}: signoff sim failed with exit {returncode} (see {log})")
    return missed


def check_cells(folder, views, every=False):
    """The netlist of every cell in a run must be the view that the
    configuration names; with every, each cell of views must be in it."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    seen = {}
    for line in path.read_text().splitlines():
        found = CELL_TITLE.match(line)
        if found and found.group(1) in views:
            seen[found.group(1)] = "extracted" if found.group(2) else "schematic"
    if not seen:
        raise SweepError(f"{path}: no cell of {', '.join(views)}")
    if every and set(seen) != set(views):
        raise SweepError(f"{path}: cells {', '.join(sorted(seen))}, expected {', '.join(sorted(views))}")
    for cell, view in seen.items():
        if view != views[cell]:
            raise SweepError(f"{path}: {cell} is the {view}, but the configuration asks for the {views[cell]}")


def corner_settings(limits, names, source):
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    missing = [name for name in names if name not in corners]
    if missing:
        raise SweepError(f"{source}: no corner {', '.join(missing)}")
    return {name: corners[name] for name in names}


def bench_names(files):
    return {bench["name"] for _, data in files for bench in data.get("bench", [])}


def load_sweep(config, limits, corners):
    """The files of a sweep's configuration, the view of each of its cells and
    the settings of the named corners of its limits file."""
    files = load_with_includes(config)
    return files, cell_views(files, config), corner_settings(load_toml(ROOT / limits), corners, limits)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def signoff_sim(name, command, log, timeout):
    """Exit status and output of one signoff sim run from the root, the output
    kept in log."""
    log = ROOT / log
    log.parent.mkdir(parents=True, exist_ok=True)
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SweepError(f"{name}: signoff sim did not complete ({error})") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    return result.returncode, output


def record(name, make):
    """Exit status of a sweep. make() returns the files to write, by path from
    the root, as text or bytes, and the line that names them."""
    try:
        files, written = make()
    except (SweepError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for path, content in files.items():
        path = ROOT / path
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
    print(written)
    return 0


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def spice_number(text):
    found = SPICE_VALUE.match(text.strip())
    if not found:
        raise SweepError(f"{text!r} is not a SPICE number")
    scale = SPICE_SCALE[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def corner_rows(corners, names, temperature=False):
    """Table rows of the named corners: process, supply, the temperature
    where asked, and the resistor and capacitor settings."""
    rows = []
    for name in names:
        corner = corners[name]
        temp = f" {corner['temp']:g} |" if temperature else ""
        rows.append(f"| {name} | {corner['process']} | {corner['vdd']:g} |{temp} "
                    f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return rows


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
