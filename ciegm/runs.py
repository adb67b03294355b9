# ==============================================================================
# runs.py    Channel AC runs of the command benches
# ==============================================================================
"""The command benches rerun benches/channel_ac.sp or benches/bank_ac.sp on
the cells that signoff gives for the corner, with the MIM top plates of an
extracted intcap counted once (ciegm/mim.py), and at a trim code of their
choice."""

import os
import re
import subprocess
from pathlib import Path

from ciegm import measure, mim, trim

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["ota", "ota_f0", "bias", "buffer", "intcap"]
BANK_LEAVES = LEAVES + ["ota_ch1", "ota_f0_ch1", "ota_ch2", "ota_f0_ch2", "intcap_ch1_bp",
                        "intcap_ch1_lp", "intcap_ch2_bp", "intcap_ch2_lp"]
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
CODE_LINE = re.compile(r"^\.param\s+code\s*=\s*\S+\s*$", re.MULTILINE)
OPTION_LINE = re.compile(r"^\.option num_threads=1\b.*$", re.MULTILINE)


class RunError(Exception):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def counted_once(netlist, gds=ROOT / "build/layout/intcap.gds"):
    """The netlist with the twice-counted term taken out of an extracted
    intcap, and the capacitance removed; a schematic intcap is kept."""
    try:
        if not mim.plate_capacitors(netlist)[1]:
            return netlist, 0.0
        return mim.shielded(netlist, mim.shielded_area(gds))
    except mim.MimError as error:
        raise RunError(f"intcap: {error}") from None


def corner_cells(settings, name="cells_counted_once.spice"):
    """The cells of the corner with the MIM top plates counted once, written
    into the run folder, and the capacitance removed."""
    netlist, removed = counted_once(Path(settings["SIGNOFF_NETLIST"]).read_text())
    cells = Path(settings["SIGNOFF_DIR"]) / name
    cells.write_text(netlist)
    return cells, removed


def channel_deck(header, cells, code=None):
    """benches/channel_ac.sp with the leaves taken from the file cells and,
    if given, the trim code set."""
    return ac_deck("channel_ac", LEAVES, header, cells, code)


def bank_deck(header, cells, code=None):
    """benches/bank_ac.sp in the same way."""
    return ac_deck("bank_ac", BANK_LEAVES, header, cells, code)


def ac_deck(name, leaves, header, cells, code=None):
    deck = (ROOT / f"benches/{name}.sp").read_text()
    for leaf in leaves:
        line = f".include $ROOT/circuits/{leaf}.spice\n"
        if line not in deck:
            raise RunError(f"{name}.sp no longer includes {leaf}")
        deck = deck.replace(line, "")
    if code is not None:
        if len(CODE_LINE.findall(deck)) != 1:
            raise RunError(f"{name}.sp must hold one line of .param code")
        deck = CODE_LINE.sub(f".param code={int(code)}", deck)
    option = OPTION_LINE.search(deck)
    if option is None:
        raise RunError(f"{name}.sp has no .option line for the cells to follow")
    deck = deck[:option.end()] + f"\n.include {header}\n.include {cells}" + deck[option.end():]
    return deck.replace("$ROOT", str(ROOT))


def ngspice(directory, name, deck):
    """Write name.sp into directory, run it and raise on a failed run."""
    directory = Path(directory)
    (directory / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=directory,
                         stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = directory / f"{name}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() + run.stderr.splitlines() if ERROR_LINE.match(line)]
    if run.returncode != 0 or errors:
        raise RunError(f"{name}: ngspice failed: {errors[0] if errors else run.returncode}")


def bandpass(path):
    """Figures of a channel_ac record."""
    try:
        data = measure.read_columns(path, ncols=2)
        return measure.bandpass(data[:, 0], data[:, 1])
    except measure.MeasurementError as error:
        raise RunError(f"{path}: {error}") from None


def bank(path):
    """Figures of every channel of a bank_ac record, ch0 first, and the ratios
    of neighbouring centres."""
    try:
        return measure.bank_record(measure.read_columns(path, ncols=6), path)
    except measure.MeasurementError as error:
        raise RunError(str(error)) from None


def channel_search(settings, cells, target):
    """trim.search on the channel's AC response with the given cells, and the
    figures of every code that it ran."""
    directory = Path(settings["SIGNOFF_DIR"])
    figures = {}

    def f0_of(code):
        # each run writes channel_ac.txt, which is read before the next
        ngspice(directory, f"trim_{code}", channel_deck(settings["SIGNOFF_HEADER"], cells, code))
        figures[code] = bandpass(directory / "channel_ac.txt")
        return figures[code]["f0_hz"]

    return trim.search(f0_of, target), figures
