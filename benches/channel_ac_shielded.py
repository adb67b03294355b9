#!/usr/bin/env python3
# ==============================================================================
# channel_ac_shielded.py    Channel AC with the MIM top plates shielded
# ==============================================================================
"""Runs benches/channel_ac.sp on the extracted cells of the corner, with the
met4-over-met3 capacitance that the extraction counts twice under every
MIM top plate taken out of intcap (ciegm/mim.py), and prints the channel_ac
figures and the capacitance removed."""

import sys
from pathlib import Path

from ciegm import runs


def main():
    try:
        settings = runs.environment()
        directory = Path(settings["SIGNOFF_DIR"])
        cells, removed = runs.corner_cells(settings, "cells_shielded.spice")
        if removed <= 0:
            raise runs.RunError("intcap is not extracted, so there is nothing to take out")
        runs.ngspice(directory, "channel_ac_shielded",
                     runs.channel_deck(settings["SIGNOFF_HEADER"], cells))
        figures = runs.bandpass(directory / "channel_ac.txt")
    except (runs.RunError, OSError) as error:
        print(f"channel_ac_shielded: {error}", file=sys.stderr)
        return 1
    print(f"removed_ff = {removed * 1e15:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
