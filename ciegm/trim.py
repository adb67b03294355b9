# ==============================================================================
# trim.py    Search of the trim code that centres the channel
# ==============================================================================
"""The bias bank scales every tail current by a five-bit code, and f0 rises
with the code. The search bisects the code for the one whose f0 lies nearest
the target, from one short AC run a code, and holds the runs it made to a
rising f0."""

from typing import Callable, NamedTuple

CODES = range(32)


class TrimError(Exception):
    pass


class Tuned(NamedTuple):
    code:      int
    f0_hz:     float
    error_pct: float
    step_down_pct: float    # f0 from code - 1 to code, % of f0 at code - 1
    step_up_pct:   float    # f0 from code to code + 1, % of f0 at code
    table:     dict         # code -> f0 of every run made


def rising(table):
    """Raise unless f0 rises with the code over the runs made."""
    codes = sorted(table)
    for low, high in zip(codes, codes[1:]):
        if not table[high] > table[low]:
            raise TrimError(f"f0 does not rise with the code: {table[low]:.6g} Hz at code {low}, "
                            f"{table[high]:.6g} Hz at code {high}")


def search(f0_of: Callable[[int], float], target: float, codes=CODES) -> Tuned:
    """Bisect codes for the lowest code whose f0 reaches target, take it or
    the code below, whichever lies nearer, and run both neighbours for the
    step. f0_of runs one code and returns its f0, or raises."""
    codes = list(codes)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise TrimError("the codes must be consecutive")
    if not target > 0:
        raise TrimError(f"target {target!r} is not a frequency")
    table = {}

    def run(code):
        if code not in table:
            value = f0_of(code)
            if value is None or not value > 0 or value != value or value == float("inf"):
                raise TrimError(f"code {code} gave no centre frequency ({value!r})")
            table[code] = float(value)
            rising(table)
        return table[code]

    # lowest code with f0 >= target, or the top code if none reaches it
    low, high = codes[0], codes[-1]
    while low < high:
        middle = (low + high) // 2
        if run(middle) >= target:
            high = middle
        else:
            low = middle + 1
    code = low
    if code > codes[0] and abs(run(code - 1) - target) < abs(run(code) - target):
        code -= 1

    f0 = run(code)
    below = run(code - 1) if code > codes[0] else None
    above = run(code + 1) if code < codes[-1] else None
    step_down = 100.0 * (f0 / below - 1.0) if below else 0.0
    step_up = 100.0 * (above / f0 - 1.0) if above else 0.0
    return Tuned(code, f0, 100.0 * (f0 / target - 1.0), step_down, step_up, dict(sorted(table.items())))
