#!/usr/bin/env python3
# ==============================================================================
# channel_ac_shielded.py    Channel AC with the MIM top plates shielded
# ==============================================================================
"""Runs benches/channel_ac.sp on the extracted cells of the corner, with the
met4-over-met3 capacitance that the extraction counts twice under every
MIM top plate taken out of intcap (ciegm/mim.py), and prints the channel_ac
figures and the capacitance removed."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ciegm import measure, mim  # noqa: E402

LEAVES = ["ota", "ota_f0", "bias", "buffer", "intcap"]
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"channel_ac_shielded: not run by signoff: {', '.join(missing)} unset",
              file=sys.stderr)
        return 1
    directory = Path(os.environ["SIGNOFF_DIR"])

    # cells of the corner, with the shielded term taken out
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        corrected, removed = mim.shielded(netlist, mim.shielded_area(ROOT / "build/layout/intcap.gds"))
    except (OSError, mim.MimError) as error:
        print(f"channel_ac_shielded: {error}", file=sys.stderr)
        return 1
    (directory / "cells_shielded.spice").write_text(corrected)

    # The deck keeps its own lines and takes the leaves from that netlist.
    deck = (ROOT / "benches/channel_ac.sp").read_text()
    for leaf in LEAVES:
        line = f".include $ROOT/circuits/{leaf}.spice\n"
        if line not in deck:
            print(f"channel_ac_shielded: channel_ac.sp no longer includes {leaf}", file=sys.stderr)
            return 1
        deck = deck.replace(line, "")
    deck = deck.replace(".option num_threads=1\n",
                        f".option num_threads=1\n.include {os.environ['SIGNOFF_HEADER']}\n"
                        ".include cells_shielded.spice\n", 1)
    deck = deck.replace("$ROOT", str(ROOT))
    (directory / "channel_ac_shielded.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "channel_ac_shielded.sp", "-o", "channel_ac_shielded.log"],
                         cwd=directory, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = directory / "channel_ac_shielded.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() + run.stderr.splitlines() if ERROR_LINE.match(line)]
    if run.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {run.returncode}"
        print(f"channel_ac_shielded: ngspice failed: {detail}", file=sys.stderr)
        return 1

    try:
        data = measure.read_columns(directory / "channel_ac.txt", ncols=2)
        figures = measure.bandpass(data[:, 0], data[:, 1])
    except measure.MeasurementError as error:
        print(f"channel_ac_shielded: {error}", file=sys.stderr)
        return 1
    print(f"removed_ff = {removed * 1e15:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
