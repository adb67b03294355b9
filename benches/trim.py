#!/usr/bin/env python3
# ==============================================================================
# trim.py    Trim search at one corner
# ==============================================================================
"""Bisects the trim code for the centre frequency nearest 618 Hz on the
channel's AC response at the corner that signoff gives, with the cells of
the corner and the MIM top plates counted once, and prints the code, the
tuned f0 and its error, the Q and centre gain at that code and the f0 step
to the neighbouring codes. About seven short AC runs a corner."""

import sys

from ciegm import runs, trim

TARGET_HZ = 618.0


def main():
    try:
        settings = runs.environment()
        cells, removed = runs.corner_cells(settings)
        tuned, figures = runs.channel_search(settings, cells, TARGET_HZ)
    except (runs.RunError, trim.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    at = figures[tuned.code]
    print(f"code = {tuned.code}")
    print(f"tuned_f0_hz = {tuned.f0_hz:.3f}")
    print(f"tuned_error_pct = {tuned.error_pct:.3f}")
    print(f"q = {at['q']:.4f}")
    print(f"peak_gain_db = {at['peak_gain_db']:.4f}")
    print(f"step_down_pct = {tuned.step_down_pct:.3f}")
    print(f"step_up_pct = {tuned.step_up_pct:.3f}")
    print(f"runs = {len(tuned.table)}")
    print(f"mim_removed_ff = {removed * 1e15:.2f}")
    for code, f0 in tuned.table.items():
        print(f"# code {code:2d}: f0 {f0:.3f} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
