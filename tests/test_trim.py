# ==============================================================================
# test_trim.py    Search of the trim code
# ==============================================================================

import math

import pytest

from ciegm import trim


def table_of(values):
    runs = []

    def f0_of(code):
        runs.append(code)
        return values[code]
    return f0_of, runs


# f0 = 400 Hz * 1.03^code: 618 Hz lies between code 14 (605.2 Hz) and 15 (623.2 Hz).
GEOMETRIC = [400.0 * 1.03 ** code for code in range(32)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_monotone_table_gives_the_nearest_code():
    f0_of, runs = table_of(GEOMETRIC)
    tuned = trim.search(f0_of, 618.0)
    assert tuned.code == 15
    assert tuned.f0_hz == pytest.approx(623.19, abs=0.01)
    assert tuned.error_pct == pytest.approx(0.840, abs=0.001)
    assert tuned.step_down_pct == pytest.approx(3.0, abs=1e-9)
    assert tuned.step_up_pct == pytest.approx(3.0, abs=1e-9)
    # bisection, not a sweep: five codes to find it, and its neighbours
    assert len(set(runs)) <= 7


def test_nearer_code_below_is_taken():
    f0_of, _ = table_of(GEOMETRIC)
    # 606 Hz lies 0.13 % above code 14 and 2.8 % below code 15
    assert trim.search(f0_of, 606.0).code == 14


def test_target_beyond_the_range_takes_the_end_code():
    f0_of, _ = table_of(GEOMETRIC)
    top = trim.search(f0_of, 5000.0)
    assert top.code == 31 and top.step_up_pct == 0.0
    assert top.error_pct == pytest.approx(100 * (GEOMETRIC[31] / 5000 - 1))
    f0_of, _ = table_of(GEOMETRIC)
    bottom = trim.search(f0_of, 100.0)
    assert bottom.code == 0 and bottom.step_down_pct == 0.0


# The table steps 4 % on one side of code 21 and under 1 % on the other.
@pytest.mark.parametrize("split, target, down, up", [
    (20, 125.0, 125 / 120, 126 / 125),
    (21, 121.0, 121 / 120, 126 / 121),
])
def test_unequal_steps_either_side(split, target, down, up):
    values = [100.0 + code if code <= split else 104.0 + code for code in range(32)]
    f0_of, _ = table_of(values)
    tuned = trim.search(f0_of, target)
    assert tuned.code == 21
    assert tuned.step_down_pct == pytest.approx(100 * (down - 1))
    assert tuned.step_up_pct == pytest.approx(100 * (up - 1))


# ------------------------------------------------------------------------------
# Tables that must fail
# ------------------------------------------------------------------------------

def test_table_that_falls_fails():
    values = list(GEOMETRIC)
    # the bisection runs code 15 first and code 7 next, which lies above it
    values[7] = values[15] * 1.01
    f0_of, _ = table_of(values)
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.search(f0_of, 618.0)


def test_falling_table_fails():
    f0_of, _ = table_of(GEOMETRIC[::-1])
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.search(f0_of, 618.0)


@pytest.mark.parametrize("bad", [None, 0.0, -5.0, math.nan, math.inf])
def test_run_without_a_figure_fails(bad):
    values = list(GEOMETRIC)
    values[15] = bad
    f0_of, _ = table_of(values)
    with pytest.raises(trim.TrimError, match="no centre frequency"):
        trim.search(f0_of, 618.0)


def test_failed_run_fails():
    def f0_of(code):
        raise trim.TrimError(f"ngspice failed at code {code}")
    with pytest.raises(trim.TrimError, match="ngspice failed"):
        trim.search(f0_of, 618.0)


def test_garbled_arguments_fail():
    f0_of, _ = table_of(GEOMETRIC)
    with pytest.raises(trim.TrimError):
        trim.search(f0_of, 0.0)
    with pytest.raises(trim.TrimError):
        trim.search(f0_of, 618.0, codes=[0, 2, 3])
