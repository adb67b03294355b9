# ==============================================================================
# test_sizing.py    Known-answer tests of the OTA sizing model
# ==============================================================================

import math

import numpy as np
import pytest

from ciegm import sizing
from ciegm.cells import CELLS
from ciegm.sizing import (
    GM_TARGET,
    IC_SPAN,
    KIT,
    design,
    fit_ekv,
    gm_curve,
    gm_peak,
    k_closed_form,
    k_small_signal,
    k_solver,
    linear_range,
    offset_attenuation,
    offset_budget,
    predicted_gm,
    signoff_limit,
    thermal_voltage,
    transfer,
)

N = KIT["input"].n
UT = thermal_voltage()

WEAK = 1e-8


@pytest.fixture(scope="module")
def plan():
    return design()


# ------------------------------------------------------------------------------
# Degeneration factor
# ------------------------------------------------------------------------------

def test_closed_form_weak_limit(plan):
    assert k_closed_form(plan.r, 1e-4) == pytest.approx(3.0, rel=0.01)


def test_closed_form_strong_limit(plan):
    assert k_closed_form(plan.r, 1e4) == pytest.approx(2.0 + math.sqrt(plan.r), rel=0.02)


# Small signal at vid = 0, with r = S1/S2. By symmetry vs1 = -vs2 = vs and
# both diffusors sit at VDS = 0, where dI/dvg = Is (F'(vp - vs) - F'(vp - vd)) / n
# vanishes. With I = Is (F(vp - vs) - F(vp - vd)):
#   M1a       i1 = gms1 (vg / n - vs),  gms1 = Is1 F'(vp - vs) / UT
#   M2a, M2b  each a conductance g2 = Is2 F'(vp - vs) / UT from S1 to S2
# M1 and M2 share vp and vs, so gms1 / g2 = r at every inversion level. The
# two diffusors are 2 g2 between the sources, or 4 g2 from each source to the
# virtual ground of the differential half circuit. The ideal tail adds
# nothing, so KCL at S1 is i1 = 4 g2 vs:
#   vs = gms1 vg / n / (gms1 + 4 g2),  i1 = gm1 vg 4 g2 / (gms1 + 4 g2)
# and K = gm1 / Gm = 1 + gms1 / (4 g2) = 1 + r / 4, in weak and strong
# inversion alike.
@pytest.mark.parametrize("ic", [1e-4, 3.5, 1e4])
def test_solver_small_signal_k(plan, ic):
    assert k_solver(plan.r, ic, N) == pytest.approx(1.0 + plan.r / 4.0, rel=0.01)
    assert k_small_signal(plan.r) == pytest.approx(1.0 + plan.r / 4.0, rel=1e-12)


@pytest.mark.parametrize("r", [2.0, 9.0])
def test_k_follows_ratio(r):
    assert k_solver(r, 3.5, N) == pytest.approx(1.0 + r / 4.0, rel=0.01)


def test_core_kcl(plan):
    vid = np.linspace(-0.3, 0.3, 61)
    i1a, i1b, i2a, i2b = sizing.core_currents(vid, plan.r, 3.5, N, tails=(1.02, 0.98))
    assert np.allclose(i1a + i2a + i2b, 1.02, atol=1e-10)
    assert np.allclose(i1b - i2a - i2b, 0.98, atol=1e-10)


# ------------------------------------------------------------------------------
# Large-signal transfer
# ------------------------------------------------------------------------------

# In weak inversion F(v) = exp(v). With x = exp(p1a - vs1) and y = exp(p1b - vs2)
# in units of I0 / Is1, and e = exp(p1a - p1b) = exp(-vid / (n UT)):
#   KCL S1 + S2:  x + y = 2
#   KCL S1:       x + ((1 + 1 / e) x - (1 + e) y) / r = 1
# whence (I1a - I1b) / I0 = x - y = 2 (e - 1 / e) / (r + 2 + e + 1 / e), or
#   (I1a - I1b) / I0 = -4 sinh(w) / (r + 2 + 2 cosh(w)),  w = vid / (n UT)
# Its slope at zero is -4 / (r + 4), so K = 1 + r / 4 again, and the cubic
# term of the numerator against the denominator cancels at r = 2.
def weak_curve(vid, r, n=N, ut=UT):
    w = vid / (n * ut)
    return -4.0 * np.sinh(w) / (r + 2.0 + 2.0 * np.cosh(w))


@pytest.mark.parametrize("r", [2.0, 6.0])
def test_weak_inversion_transfer(r):
    vid = np.linspace(-0.4, 0.4, 81)
    assert np.allclose(transfer(vid, r, WEAK, N), weak_curve(vid, r), atol=1e-3 * 4 / (r + 4))


def weak_range(r, n=N, ut=UT):
    w = np.linspace(0.0, 20.0, 400001)
    gm = (r + 2.0) * np.cosh(w) + 2.0
    gm = gm / (r + 2.0 + 2.0 * np.cosh(w)) ** 2
    ratio = gm / gm[0]
    edge = np.argmax(np.abs(ratio - 1.0) > 0.10)
    return 2.0 * n * ut * w[edge]


@pytest.mark.parametrize("r", [1.0, 3.0, 6.0])
def test_weak_inversion_range(r):
    assert linear_range(r, WEAK, N) == pytest.approx(weak_range(r), rel=0.01)


@pytest.mark.parametrize("n, temp", [(2 * N, 27.0), (N, 2 * (27.0 + 273.15) - 273.15)])
def test_weak_inversion_range_catches_factor_two(n, temp):
    assert linear_range(3.0, WEAK, n, temp) / weak_range(3.0) == pytest.approx(2.0, rel=0.02)


# The Gm curve has no second-order term at r = 2 in weak inversion: below it
# Gm falls from zero input, above it Gm first rises. At 20 mV only the
# fourth-order term is left at r = 2, about 0.05 %, against 1.4 % at r = 1.
@pytest.mark.parametrize("r, sign", [(1.0, -1.0), (2.0, 0.0), (4.0, 1.0)])
def test_weak_inversion_curvature(r, sign):
    vid = np.array([0.0, 0.02])
    _, gm = gm_curve(r, WEAK, N, vid=vid)
    change = gm[1] / gm[0] - 1.0
    if sign == 0.0:
        assert abs(change) < 1e-3
    else:
        assert sign * change > 1e-2


def test_range_grows_with_r_to_the_chosen(plan):
    assert linear_range(3.0, 3.5, N) < linear_range(plan.r, 3.5, N)


@pytest.mark.parametrize("ic", [IC_SPAN[0], IC_SPAN[-1]])
def test_range_meets_signoff(plan, ic):
    assert linear_range(plan.r, ic, N) >= 1e-3 * signoff_limit("gm_linear_range", "min")


def test_gm_peak(plan):
    assert gm_peak(plan.r, sizing.IC_INPUT, N) <= sizing.PEAK_MAX


def test_next_ratio_peaks_too_high(plan):
    assert gm_peak(plan.r + 1.0, sizing.IC_INPUT, N) > sizing.PEAK_MAX


def test_gm_curve_is_positive_at_zero(plan):
    _, gm = gm_curve(plan.r, 3.5, N, vid=np.zeros(1))
    assert gm[0] > 0.0


# ------------------------------------------------------------------------------
# Offset attenuation
# ------------------------------------------------------------------------------

# At balance both diffusors have VDS = 0 and carry no current whatever their
# thresholds, so their mismatch leaves the balance point in place. A shift of
# M1a alone is undone by the same input shift. A tail step d into S1 splits
# between M1a and the 4 g2 of the half circuit as gms1 : 4 g2 = r : 4, so the
# output moves by d r / (r + 4).
def test_offset_attenuation(plan):
    step = 1e-3
    ic = 3.5
    assert abs(offset_attenuation(plan.r, ic, N, dvt=(step, 0.0, 0.0, 0.0))) == pytest.approx(1.0, rel=1e-3)
    assert offset_attenuation(plan.r, ic, N, dvt=(0.0, 0.0, step, 0.0)) == pytest.approx(0.0, abs=1e-6)
    tail = offset_attenuation(plan.r, ic, N, tails=(1.0 + step, 1.0 - step))
    assert abs(tail) == pytest.approx(plan.r / (plan.r + 4.0), rel=1e-3)


# ------------------------------------------------------------------------------
# Kit fit
# ------------------------------------------------------------------------------

# The fitted relation gm n UT / ID = 1 / (0.5 + sqrt(0.25 + IC)) integrates to
#   (VG - VT0) / (n UT) = sqrt(1 + 4 IC) - 2 + ln(sqrt(1 + 4 IC) - 1)
def test_fit_recovers_synthetic_device():
    n, i_spec, vt0 = 1.6, 10e-9, 0.4
    ic = np.geomspace(1e-4, 100.0, 2001)
    root = np.sqrt(1.0 + 4.0 * ic)
    vgs = vt0 + n * UT * (root - 2.0 + np.log(root - 1.0))
    fitted_n, fitted_spec, rms = fit_ekv(vgs, i_spec * ic)
    assert fitted_n == pytest.approx(n, rel=0.005)
    assert fitted_spec == pytest.approx(i_spec, rel=0.01)
    assert rms < 1e-3


# ------------------------------------------------------------------------------
# Sized design
# ------------------------------------------------------------------------------

def test_predicted_gm_near_target():
    assert predicted_gm() == pytest.approx(GM_TARGET, rel=0.05)


def test_sizes_follow_rules(plan):
    s = plan.stacks
    for stack in s.values():
        assert stack.segment <= sizing.SEGMENT_MAX
        assert stack.width >= sizing.WIDTH_MIN
    assert s["M1"].area >= sizing.AREA_PAIR_MIN
    assert 3.0 <= s["M1"].ic <= 4.0
    assert s["M1"].aspect / s["M2"].aspect == pytest.approx(plan.r, rel=1e-9)
    assert s["M1"].segments % 2 == 0 and s["M2"].segments % 2 == 0
    assert 8.0 <= s["pmos_diode"].ic <= 10.0
    assert 2.0 <= s["nmos_diode"].ic <= 2.5
    assert 8.0 <= s["tail"].ic * sizing.TAIL_WIDENING <= 10.0


def test_offset_within_signoff(plan):
    _, total = offset_budget(plan)
    assert 3.0 * total * 1e3 <= signoff_limit("ota_offset", "max")


def test_mirror_poles_above_floor(plan):
    s = plan.stacks
    assert sizing.mirror_pole(s["pmos_diode"], s["pmos_output"]) >= sizing.MIRROR_POLE_MIN
    assert sizing.mirror_pole(s["nmos_diode"], s["nmos_output"]) >= sizing.NMOS_POLE_MIN


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: k_closed_form(1.6, -3.5),
    lambda: k_closed_form(0.0, 3.5),
    lambda: k_closed_form(-1.6, 3.5),
    lambda: k_solver(1.6, -1.0, N),
    lambda: transfer(0.0, 1.6, -3.5, N),
    lambda: transfer(0.0, 0.0, 3.5, N),
    lambda: transfer(0.0, 1.6, 3.5, -N),
    lambda: linear_range(1.6, -2.5, N),
    lambda: linear_range(-1.6, 2.5, N),
    lambda: gm_peak(0.0, 3.5, N),
    lambda: gm_curve(1.6, float("nan"), N),
    lambda: thermal_voltage(-300.0),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


# ------------------------------------------------------------------------------
# Description against the sizing
# ------------------------------------------------------------------------------

def test_description_follows_sizing(plan):
    legs = {leg.name: leg for leg in CELLS["ota"].legs}

    s = plan.stacks
    for leg, stack in (("m1a", "M1"), ("m2a", "M2"), ("mt1", "tail"), ("mda", "nmos_diode"),
                       ("mno", "nmos_output"), ("mpd", "pmos_diode"), ("mpo", "pmos_output")):
        assert legs[leg].width == pytest.approx(s[stack].width, abs=1e-6), leg
        assert legs[leg].length == pytest.approx(s[stack].segment, abs=1e-6), leg
        assert legs[leg].segments == s[stack].segments, leg
