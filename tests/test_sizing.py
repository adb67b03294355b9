# ==============================================================================
# test_sizing.py    Known-answer tests of the OTA sizing model
# ==============================================================================

import math

import numpy as np
import pytest

from ciegm import sizing
from ciegm.sizing import (
    GM_TARGET,
    IC_SPAN,
    KIT,
    design,
    ekv_f_inverse,
    fit_ekv,
    gm_curve,
    gm_peak,
    k_closed_form,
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

# Distance from zero at which sech^2 falls to 0.9
SECH_EDGE = math.acosh(1.0 / math.sqrt(0.9))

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


# Small signal at vid = 0. By symmetry vs1 = vs2 = vx, so M2a and M2b carry no
# current and sit at VDS = 0. With I = Is (F(vp - vs) - F(vp - vd)):
#   M1a  i1 = gm1 vg - gms1 vs1,  gms1 = Is1 F'(vp - vs) / UT,  gm1 = gms1 / n
#   M2a  i2 = g2 (vs1 - vx),      g2   = Is2 F'(vp - vs) / UT
# since dI/dvg = Is (F'(vp - vs) - F'(vp - vd)) / n vanishes at VDS = 0.
# Both share vp and vs, so gms1 / g2 = Is1 / Is2 = r at every inversion level.
# The differential half circuit holds vx at ground and the ideal tail adds
# nothing, so KCL at S1 is i1 + i2 = 0:
#   gm1 vg = (gms1 + g2) vs1,  i1 = gm1 vg g2 / (gms1 + g2) = gm1 vg / (1 + r)
# and K = gm1 / Gm = 1 + r.
@pytest.mark.parametrize("ic", [0.01, 3.5, 1000.0])
def test_solver_small_signal_k(plan, ic):
    assert k_solver(plan.r, ic, N) == pytest.approx(1.0 + plan.r, rel=0.01)


def test_core_kcl(plan):
    vid = np.linspace(-0.3, 0.3, 61)
    i1a, i1b, i2a, i2b = sizing.core_currents(vid, plan.r, 3.5, N, tails=(1.02, 0.98))
    assert np.allclose(i1a + i2a, 1.02, atol=1e-10)
    assert np.allclose(i1b + i2b, 0.98, atol=1e-10)
    assert np.allclose(i2a + i2b, 0.0, atol=1e-10)


# ------------------------------------------------------------------------------
# Large-signal transfer
# ------------------------------------------------------------------------------

# With the diffusor current i = I2a / I0 = -I2b / I0, KCL gives I1a = I0 (1 - i)
# and I1b = I0 (1 + i). M1a and M2a share gate and source, so
#   F(vpa - vx) = F(vpa - vs1) - r ic i = ic (1 - u),  u = (1 + r) i
# and likewise F(vpb - vx) = ic (1 + u). Eliminating vx:
#   vpa - vpb = -vid / (n UT) = Finv(ic (1 - u)) - Finv(ic (1 + u))
#   (I1a - I1b) / I0 = -2 u / (1 + r)
# This is a simple pair of M1 devices with its output scaled by 1 / (1 + r),
# so the shape, and with it the linear range, does not depend on r.
def exact_curve(r, ic, n, points=41):
    u = np.linspace(-0.95, 0.95, points)
    vid = n * UT * (ekv_f_inverse(ic * (1 + u)) - ekv_f_inverse(ic * (1 - u)))
    return vid, -2.0 * u / (1.0 + r)


@pytest.mark.parametrize("ic", [0.05, IC_SPAN[0], 3.5, IC_SPAN[-1], 50.0])
def test_transfer_matches_exact_curve(plan, ic):
    vid, expected = exact_curve(plan.r, ic, N)
    assert np.allclose(transfer(vid, plan.r, ic, N), expected, atol=1e-9)


# In weak inversion F(v) = exp(v) and the exact curve becomes
#   (I1a - I1b) / I0 = -2 tanh(vid / (2 n UT)) / (1 + r)
def test_weak_inversion_tanh():
    r = 2.0
    vid = np.linspace(-0.4, 0.4, 81)
    expected = -2.0 * np.tanh(vid / (2 * N * UT)) / (1 + r)
    assert np.allclose(transfer(vid, r, WEAK, N), expected, atol=1e-3 * 2 / (1 + r))


def weak_range(n, ut):
    return 2.0 * 2.0 * n * ut * SECH_EDGE


def test_weak_inversion_range():
    assert linear_range(2.0, WEAK, N) == pytest.approx(weak_range(N, UT), rel=0.01)


@pytest.mark.parametrize("n, temp", [(2 * N, 27.0), (N, 2 * (27.0 + 273.15) - 273.15)])
def test_weak_inversion_range_catches_factor_two(n, temp):
    assert abs(linear_range(2.0, WEAK, n, temp) / weak_range(N, UT) - 1.0) > 0.5


def test_range_does_not_move_with_r(plan):
    reference = linear_range(plan.r, 3.5, N)
    for r in (0.3, 8.0):
        assert linear_range(r, 3.5, N) == pytest.approx(reference, rel=1e-3)


# Listed miss: the core reaches 274 and 378 mVpp at the two ends of the span,
# against 400 mVpp. It stays in, as the gm_linear_range row does on the list.
@pytest.mark.xfail(reason="core range below 400 mVpp at both IC ends", strict=False)
@pytest.mark.parametrize("ic", [IC_SPAN[0], IC_SPAN[-1]])
def test_range_meets_signoff(plan, ic):
    assert linear_range(plan.r, ic, N) >= 1e-3 * signoff_limit("gm_linear_range", "min")


def test_gm_peak(plan):
    assert gm_peak(plan.r, sizing.IC_INPUT, N) <= 0.05


def test_gm_curve_is_positive_at_zero(plan):
    _, gm = gm_curve(plan.r, 3.5, N, vid=np.zeros(1))
    assert gm[0] > 0.0


# ------------------------------------------------------------------------------
# Offset attenuation
# ------------------------------------------------------------------------------

# At balance M2 has VDS = 0 and carries no current whatever its threshold, so
# its mismatch leaves the balance point in place. A shift of M1a alone is
# undone by the same input shift. A tail step d into S1 splits between M1a
# and M2a as gms1 : g2 = r : 1, so the output moves by d r / (1 + r).
def test_offset_attenuation(plan):
    step = 1e-3
    ic = 3.5
    assert abs(offset_attenuation(plan.r, ic, N, dvt=(step, 0.0, 0.0, 0.0))) == pytest.approx(1.0, rel=1e-3)
    assert offset_attenuation(plan.r, ic, N, dvt=(0.0, 0.0, step, 0.0)) == pytest.approx(0.0, abs=1e-6)
    tail = offset_attenuation(plan.r, ic, N, tails=(1.0 + step, 1.0 - step))
    assert abs(tail) == pytest.approx(plan.r / (1.0 + plan.r), rel=1e-3)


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

def test_predicted_gm_on_target():
    assert predicted_gm() == pytest.approx(GM_TARGET, rel=0.01)


def test_sizes_follow_rules(plan):
    s = plan.stacks
    for stack in s.values():
        assert stack.segment <= sizing.SEGMENT_MAX
        assert stack.width >= sizing.WIDTH_MIN
    assert s["M1"].area >= sizing.AREA_PAIR_MIN
    assert s["M1"].ic == pytest.approx(sizing.IC_INPUT, rel=0.10)
    assert s["M1"].aspect / s["M2"].aspect == pytest.approx(plan.r, rel=1e-9)
    for key in ("tail", "nmos_diode", "pmos_diode"):
        assert 8.0 <= s[key].ic <= 10.0


def test_offset_within_signoff(plan):
    _, total = offset_budget(plan)
    assert 3.0 * total * 1e3 <= signoff_limit("ota_offset", "max")


def test_mirror_poles_above_floor(plan):
    s = plan.stacks
    for diode, output in (("nmos_diode", "nmos_output"), ("pmos_diode", "pmos_output")):
        assert sizing.mirror_pole(s[diode], s[output]) >= sizing.MIRROR_POLE_MIN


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
