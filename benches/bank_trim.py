#!/usr/bin/env python3
# ==============================================================================
# bank_trim.py    Trim search for ch0, the bank read at its code
# ==============================================================================
"""Bisects the trim code for ch0's centre frequency nearest 618 Hz, as
benches/trim.py does, then runs the whole bank once at that code and prints
the centres of ch1 and ch2, their errors against 309 and 154.5 Hz and the
ratios of neighbouring centres. The MIM top plates of ch0's extracted intcap
are counted once."""

import sys
from pathlib import Path

from ciegm import runs, trim

TARGET_HZ = {"ch0": 618.0, "ch1": 309.0, "ch2": 154.5}


def main():
    try:
        settings = runs.environment()
        directory = Path(settings["SIGNOFF_DIR"])
        cells, removed = runs.corner_cells(settings)
        tuned, _ = runs.channel_search(settings, cells, TARGET_HZ["ch0"])
        runs.ngspice(directory, "bank", runs.bank_deck(settings["SIGNOFF_HEADER"], cells, tuned.code))
        figures, ratios = runs.bank(directory / "bank_ac.txt")
        figures = dict(zip(TARGET_HZ, figures))
    except (runs.RunError, trim.TrimError, OSError) as error:
        print(f"bank_trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {tuned.code}")
    print(f"tuned_f0_hz = {tuned.f0_hz:.3f}")
    print(f"tuned_error_pct = {tuned.error_pct:.3f}")
    for channel, target in TARGET_HZ.items():
        f0 = figures[channel]["f0_hz"]
        print(f"f0_{channel}_hz = {f0:.3f}")
        print(f"error_{channel}_pct = {100.0 * (f0 / target - 1.0):.3f}")
        print(f"peak_gain_{channel}_db = {figures[channel]['peak_gain_db']:.4f}")
    print(f"ratio_ch0_ch1 = {ratios[0]:.4f}")
    print(f"ratio_ch1_ch2 = {ratios[1]:.4f}")
    print(f"runs = {len(tuned.table) + 1}")
    print(f"mim_removed_ff = {removed * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
