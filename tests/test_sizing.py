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
    fit_body_factor,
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

N = KIT["input"].body
UT = thermal_voltage()

WEAK   = 1e-8
STRONG = 1e4


@pytest.fixture(scope="module")
def plan():
    return design()


def bisect(f, low, high, steps=200):
    # Root of f, rising in its argument, between low and high, point by point
    low, high = (np.array(bound, dtype=float) for bound in np.broadcast_arrays(low, high))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = f(middle) > 0.0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Degeneration factor
# ------------------------------------------------------------------------------

def test_closed_form_weak_limit(plan):
    assert k_closed_form(plan.r, 1e-4) == pytest.approx(3.0, rel=0.01)


def test_closed_form_strong_limit(plan):
    assert k_closed_form(plan.r, 1e4) == pytest.approx(2.0 + math.sqrt(plan.r), rel=0.02)


# Small signal at vid = 0, with r = S1/S2. Every device is referred to its
# own well, which sits on its source, as I = Is (F(vp - vs) - F(vp - vd))
# with vp = (VSG - VT0) / (n UT). With the small-signal gate and source
# potentials vg and vs taken as node voltages:
#   M1a       i1 = gm1 (vs - vg),  gm1 = gms1 / n,  gms1 = Is1 F'(vp) / UT
# because a source step carries the well along and reaches the current only
# through vp. By symmetry vs1 = -vs2 = vs, and both diffusors sit at VDS = 0,
# where dI/dvg = Is (F'(vp) - F'(vp - vd)) / n vanishes:
#   M2a, M2b  each a conductance g2 = Is2 F'(vp) / UT from S1 to S2
# M1 and M2 share vp, since they share gate, source and well, so
# gms1 / g2 = r at every inversion level. The two diffusors are 2 g2 between
# the sources, or 4 g2 from each source to the virtual ground of the
# differential half circuit. The ideal tail adds nothing, so KCL at S1 is
# i1 = -4 g2 vs:
#   vs = gm1 vg / (gm1 + 4 g2),  i1 = -gm1 vg 4 g2 / (gm1 + 4 g2)
# and K = gm1 / Gm = 1 + gm1 / (4 g2) = 1 + r / (4 n), in weak and strong
# inversion alike. With the well at a fixed potential M1a loads S1 with gms1
# and the same steps give 1 + r / 4. At r = 6 and n = 1.5, K = 2 exactly.
@pytest.mark.parametrize("ic", [1e-4, 3.5, STRONG])
def test_solver_small_signal_k(plan, ic):
    for r in (plan.r, plan.chosen):
        assert k_solver(r, ic, N) == pytest.approx(1.0 + r / (4.0 * N), rel=1e-4)
        assert k_small_signal(r, N) == pytest.approx(1.0 + r / (4.0 * N), rel=1e-12)


@pytest.mark.parametrize("ic", [WEAK, 3.5, STRONG])
def test_k_known_answer(ic):
    assert k_solver(6.0, ic, 1.5) == pytest.approx(2.0, rel=1e-4)
    assert k_small_signal(6.0, 1.5) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("r, n", [(2.0, 1.0), (9.0, N), (9.0, 2.0)])
def test_k_follows_ratio_and_slope(r, n):
    assert k_solver(r, 3.5, n) == pytest.approx(1.0 + r / (4.0 * n), rel=1e-4)


def test_core_kcl(plan):
    vid = np.linspace(-0.3, 0.3, 61)
    i1a, i1b, i2a, i2b = sizing.core_currents(vid, plan.r, 3.5, N, tails=(1.02, 0.98))
    assert np.allclose(i1a + i2a + i2b, 1.02, atol=1e-10)
    assert np.allclose(i1b - i2a - i2b, 0.98, atol=1e-10)


# ------------------------------------------------------------------------------
# Large-signal transfer
# ------------------------------------------------------------------------------

# In weak inversion F(v) = exp(v). With x = I1a / I0, y = I1b / I0, the
# source difference d = (VS1 - VS2) / UT and w = vid / UT, each well on its
# own source gives
#   M1a, M1b  x = exp(vp1a) / IC,  y = exp(vp1b) / IC,  vp = (VSG - VT0) / (n UT)
#   M2a       (x / r) (1 - exp(-d)),  M2b  (y / r) (exp(d) - 1),  S1 to S2
#   d         n (vp1a - vp1b) + w = n t + w,  t = ln(x / y)
#   KCL       x + y = 2,  x + (I2a + I2b) / I0 = 1
# Put x = 2 e^t / (1 + e^t) and y = 2 / (1 + e^t) into the KCL at S1 and
# multiply by r (1 + e^t) e^(-t/2) / 2:
#   (r + 2) sinh(t / 2) + 2 sinh((n - 1/2) t + w) = 0
#   (I1a - I1b) / I0 = x - y = 2 tanh(t / 2)
# The left side rises with t, so the test solves it by bisection. For n = 1
# it gives tanh(t / 2) = -2 sinh(w) / (r + 2 + 2 cosh(w)), or
#   (I1a - I1b) / I0 = -4 sinh(w) / (r + 2 + 2 cosh(w))
# To first order t = -4 w / (r + 4 n), so K = 1 + r / (4 n) again.
def weak_inversion(w, r, n):
    # t and dt/dw of the equation above
    m = n - 0.5
    t = bisect(lambda t: (r + 2.0) * np.sinh(0.5 * t) + 2.0 * np.sinh(m * t + w),
               np.full(np.shape(w), -200.0), np.full(np.shape(w), 200.0))
    slope = 2.0 * np.cosh(m * t + w) / (0.5 * (r + 2.0) * np.cosh(0.5 * t) + 2.0 * m * np.cosh(m * t + w))
    return t, slope


def weak_curve(vid, r, n, ut=UT):
    t, _ = weak_inversion(np.asarray(vid, dtype=float) / ut, r, n)
    return 2.0 * np.tanh(0.5 * t)


def test_weak_inversion_reduction_closed_form():
    vid = np.linspace(-0.2, 0.2, 41)
    w = vid / UT
    assert np.allclose(weak_curve(vid, 6.0, 1.0), -4.0 * np.sinh(w) / (8.0 + 2.0 * np.cosh(w)), atol=1e-12)


@pytest.mark.parametrize("r", [2.0, 6.0, 7.0])
def test_weak_inversion_transfer_unit_slope(r):
    vid = np.linspace(-0.2, 0.2, 41)
    w = vid / UT
    closed = -4.0 * np.sinh(w) / (r + 2.0 + 2.0 * np.cosh(w))
    assert np.allclose(transfer(vid, r, WEAK, 1.0), closed, atol=1e-3 * 4.0 / (r + 4.0))


@pytest.mark.parametrize("n", [N, 2.0])
def test_weak_inversion_transfer(plan, n):
    vid = np.linspace(-0.4, 0.4, 81)
    for r in (plan.r, plan.chosen):
        assert np.allclose(transfer(vid, r, WEAK, n), weak_curve(vid, r, n), atol=1e-3 * 4.0 / (r + 4.0 * n))


def weak_range(r, n, ut=UT):
    w = np.linspace(0.0, 40.0, 40001)
    t, slope = weak_inversion(w, r, n)
    gm = slope / np.cosh(0.5 * t) ** 2
    excess = np.abs(gm / gm[0] - 1.0) - 0.10
    k = np.argmax(excess > 0.0)
    edge = w[k - 1] + (w[k] - w[k - 1]) * -excess[k - 1] / (excess[k] - excess[k - 1])
    return 2.0 * ut * edge


@pytest.mark.parametrize("r", [1.0, 3.0, 6.0, 7.0])
@pytest.mark.parametrize("n", [N, 2.0])
def test_weak_inversion_range(r, n):
    assert linear_range(r, WEAK, n) == pytest.approx(weak_range(r, n), rel=0.01)


def test_weak_inversion_range_catches_factor_two():
    hot = 2 * (27.0 + 273.15) - 273.15
    assert linear_range(3.0, WEAK, N, hot) / weak_range(3.0, N) == pytest.approx(2.0, rel=0.02)


# With t = c1 w + c3 w^3, the first and third orders of the equation above
# give c1 = -4 / (r + 4 n) and c3 = -2 r (r + 2) (r + 4) / (3 (r + 4 n)^4).
# The third-order term of x - y = 2 tanh(t / 2) is then
#   c3 - c1^3 / 12 = -2 (r^2 (r + 6) - 32 n) / (3 (r + 4 n)^4)
# It vanishes, and with it the second-order term of the Gm curve, where
#   r^2 (r + 6) = 32 n
# which is r = 2 for n = 1 (as with the well at a fixed potential) and
# r = 2.711 for n = 2. Below that r Gm falls from zero input, above it Gm
# first rises. At 5 mV the fourth-order term left at that r is under 1e-4.
def flat_ratio(n):
    roots = np.roots([1.0, 6.0, 0.0, -32.0 * n])
    return float(max(root.real for root in roots if abs(root.imag) < 1e-9))


def test_flat_ratio_known_answer():
    assert flat_ratio(1.0) == pytest.approx(2.0, rel=1e-9)
    assert flat_ratio(2.0) == pytest.approx(2.7106, rel=1e-4)


@pytest.mark.parametrize("n", [N, 2.0])
@pytest.mark.parametrize("scale, sign", [(0.5, -1.0), (1.0, 0.0), (2.0, 1.0)])
def test_weak_inversion_curvature(n, scale, sign):
    vid = np.array([0.0, 0.005])
    _, gm = gm_curve(scale * flat_ratio(n), WEAK, n, vid=vid)
    change = gm[1] / gm[0] - 1.0
    if sign == 0.0:
        assert abs(change) < 1e-4
    else:
        assert sign * change > 1e-3


# In strong inversion F(v) = (max(v, 0) / 2)^2. With a = sqrt(x) and
# b = sqrt(y), vp1a = 2 a sqrt(IC) and vp1b = 2 b sqrt(IC). With d scaled by
# 2 sqrt(IC) and w = vid / (2 UT sqrt(IC)):
#   M2a  (a^2 - max(a - d, 0)^2) / r,  M2b  (max(b + d, 0)^2 - b^2) / r
#   d    n (a - b) + w
# With u = a - b and a^2 + b^2 = 2, a + b = sqrt(4 - u^2), and the KCL at S1
#   a^2 - 1 + (a^2 - max(a - d, 0)^2 + max(b + d, 0)^2 - b^2) / r = 0
# is one equation in u on (-sqrt 2, sqrt 2), solved by bisection, with
#   (I1a - I1b) / I0 = a^2 - b^2 = u sqrt(4 - u^2)
# While all four devices conduct it is linear in u and d, whence
# (a - b) / 2 + 2 d / r = 0, u = -4 w / (r + 4 n) and K = 1 + r / (4 n).
# For r = 6 or 7 and n = N that holds for |w| up to about 1.3.
def strong_curve(vid, r, n, ic=STRONG, ut=UT):
    w = np.asarray(vid, dtype=float) / (2.0 * ut * math.sqrt(ic))

    def on(v):
        return np.maximum(v, 0.0) ** 2

    def kcl(u):
        a = 0.5 * (np.sqrt(4.0 - u * u) + u)
        b = 0.5 * (np.sqrt(4.0 - u * u) - u)
        d = n * u + w
        return a * a - 1.0 + (a * a - on(a - d) + on(b + d) - b * b) / r

    u = bisect(kcl, np.full(w.shape, -math.sqrt(2.0)), np.full(w.shape, math.sqrt(2.0)))
    return u * np.sqrt(4.0 - u * u)


def test_strong_inversion_reduction_closed_form(plan):
    w = np.linspace(-1.0, 1.0, 41)
    vid = 2.0 * UT * math.sqrt(STRONG) * w
    for r in (plan.r, plan.chosen):
        u = -4.0 * w / (r + 4.0 * N)
        assert np.allclose(strong_curve(vid, r, N), u * np.sqrt(4.0 - u * u), atol=1e-9)


@pytest.mark.parametrize("n", [N, 2.0])
def test_strong_inversion_transfer(plan, n):
    vid = 2.0 * UT * math.sqrt(STRONG) * np.linspace(-2.0, 2.0, 81)
    for r in (plan.r, plan.chosen):
        assert np.allclose(transfer(vid, r, STRONG, n), strong_curve(vid, r, n), atol=1e-3)


def test_range_grows_with_r_to_the_chosen(plan):
    assert linear_range(3.0, 3.5, N) < linear_range(plan.r, 3.5, N) < linear_range(plan.chosen, 3.5, N)


@pytest.mark.parametrize("ic", [IC_SPAN[0], IC_SPAN[-1]])
def test_range_meets_signoff(plan, ic):
    for r in (plan.r, plan.chosen):
        assert linear_range(r, ic, N) >= 1e-3 * signoff_limit("gm_linear_range", "min")


def test_gm_peak(plan):
    for r in (plan.r, plan.chosen):
        assert gm_peak(r, sizing.IC_INPUT, N) <= sizing.PEAK_MAX


def test_next_ratio_peaks_too_high(plan):
    assert gm_peak(plan.chosen + 1.0, sizing.IC_INPUT, N) > sizing.PEAK_MAX


def test_gm_curve_is_positive_at_zero(plan):
    _, gm = gm_curve(plan.r, 3.5, N, vid=np.zeros(1))
    assert gm[0] > 0.0


# ------------------------------------------------------------------------------
# Offset attenuation
# ------------------------------------------------------------------------------

# At balance both diffusors have VDS = 0 and carry no current whatever their
# thresholds, so their mismatch leaves the balance point in place. A shift of
# M1a alone is undone by the same input shift. A tail step d into S1 splits
# between M1a, whose well follows S1, and the 4 g2 of the half circuit as
# gm1 : 4 g2 = gms1 / n : 4 gms1 / r = r : 4 n, so the output moves by
# d r / (r + 4 n). At r = 6 and n = 1.5 that is a half, against 0.6 with the
# well at a fixed potential.
@pytest.mark.parametrize("ic", [WEAK, 3.5, STRONG])
def test_offset_attenuation(plan, ic):
    step = 1e-3
    for r in (plan.r, plan.chosen):
        assert abs(offset_attenuation(r, ic, N, dvt=(step, 0.0, 0.0, 0.0))) == pytest.approx(1.0, rel=1e-3)
        assert offset_attenuation(r, ic, N, dvt=(0.0, 0.0, step, 0.0)) == pytest.approx(0.0, abs=1e-6)
        tail = offset_attenuation(r, ic, N, tails=(1.0 + step, 1.0 - step))
        assert abs(tail) == pytest.approx(r / (r + 4.0 * N), rel=1e-3)
    tail = offset_attenuation(6.0, ic, 1.5, tails=(1.0 + step, 1.0 - step))
    assert abs(tail) == pytest.approx(0.5, rel=1e-3)


def test_offset_budget_takes_tail_share(plan):
    rows, _ = offset_budget(plan)
    gains = {name: gain for name, gain, _ in rows}
    assert abs(gains["tail pair"]) == pytest.approx(plan.r / (plan.r + 4.0 * N), rel=1e-3)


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


# A synthetic EKV stack, its well held and its source moved by +-step. With
# the gate held, the source step moves vp - vs by step / UT and the gate step
# moves it by step / (n UT), so gms / gm = n.
def synthetic_body_sweep(n=1.6, i_spec=10e-9, step=5e-3):
    vgs = np.arange(0.0, 1.2, 2e-3)
    vp = vgs / (n * UT) - 12.0
    return (vgs, i_spec * sizing.ekv_f(vp), i_spec * sizing.ekv_f(vp + step / UT),
            i_spec * sizing.ekv_f(vp - step / UT), step)


def test_body_factor_recovers_synthetic_device():
    assert fit_body_factor(*synthetic_body_sweep(n=1.6)) == pytest.approx(1.6, rel=0.005)
    assert fit_body_factor(*synthetic_body_sweep(n=1.2), at=1e-9) == pytest.approx(1.2, rel=0.005)


def test_kit_input_row_fitted_with_well_on_source():
    lvt = KIT["input"]
    assert 1.0 < lvt.body < lvt.n


# ------------------------------------------------------------------------------
# Sized design
# ------------------------------------------------------------------------------

def test_chosen_ratio_meets_gm_target(plan):
    assert plan.gm_at(plan.chosen) == pytest.approx(GM_TARGET, rel=0.05)


def test_predicted_gm_is_that_of_the_drawn_ratio(plan):
    gm1 = plan.stacks["M1"].gm()
    assert predicted_gm() == pytest.approx(gm1 / (1.0 + plan.r / (4.0 * N)), rel=1e-9)
    assert plan.r == pytest.approx(6.0, rel=1e-9)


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
    lambda: k_small_signal(6.0, -N),
    lambda: k_small_signal(0.0, N),
    lambda: k_small_signal(6.0, float("nan")),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def garbled_body_sweeps():
    vgs, current, raised, lowered, step = synthetic_body_sweep()
    broken = current.copy()
    broken[100] = float("nan")
    return [
        (vgs, current, lowered, raised, step),
        (vgs, current, raised, lowered, 0.0),
        (vgs, current, raised, lowered, -step),
        (vgs, current[:-1], raised, lowered, step),
        (vgs, broken, raised, lowered, step),
        (vgs, current, raised, lowered, step, 1.0),
        (vgs, np.zeros_like(current), raised, lowered, step),
    ]


@pytest.mark.parametrize("arguments", garbled_body_sweeps())
def test_garbled_body_sweep_raises(arguments):
    with pytest.raises(ValueError):
        fit_body_factor(*arguments)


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
