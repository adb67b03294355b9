# ==============================================================================
# sizing.py    EKV sizing of the linearized OTA
# ==============================================================================

import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.special import expit

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ciegm.limits.toml"


# ------------------------------------------------------------------------------
# Design targets
# ------------------------------------------------------------------------------

BOLTZMANN    = 1.380649e-23      # J/K
CHARGE       = 1.602176634e-19   # C
KELVIN       = 273.15
TEMP_NOMINAL = 27.0              # C

IREF      = 100e-9               # A
I0        = IREF / 4             # A, one tail unit of the four in the bias diode
GM_TARGET = 75e-9                # S
F_CENTRE  = 618.0                # Hz

# The span is the IC of M1 that the corners and temperatures cover.
IC_INPUT = 3.5
IC_SPAN  = (2.5, 3.5, 4.6)
IC_UNIT  = 9.0
PEAK_MAX = 0.05
BAND     = 0.10
TAIL_WIDENING = 2                # tail width over its offset-area width

AREA_PAIR_MIN = 120.0            # um^2
SEGMENT_MAX   = 20.0             # um
WIDTH_MIN     = 0.42             # um
GRID          = 0.01             # um
COX           = 8.3e-15          # F/um^2
CGG_FRACTION  = 0.6

# M1 is a stack of four 20 um segments, split into two units for the common
# centroid. M2 takes M1's segment at a fraction of its width, so the ratio
# S1/S2 = M2 segments / (DIFFUSOR_WIDTH_FRACTION * INPUT_SEGMENTS) moves in
# steps of one M2 segment pair.
INPUT_SEGMENTS          = 4
DIFFUSOR_WIDTH_FRACTION = 0.5

BIAS_DIODE_UNITS    = 4
MIRROR_DIODE_UNITS  = 7
MIRROR_OUTPUT_UNITS = 7          # 5 gives the 7:5 mirror

# The cells keep twelve diffusor segments (r = 6). The sizes below are the
# drawn ones, and the ratio that choose_r prefers is reported beside them.
DIFFUSOR_SEGMENTS_DRAWN = 12

# Every mirror pole is held above 20 kHz, so its excess phase at the centre
# frequency stays under 2 degrees. A higher floor shrinks the mirrors until
# their mismatch no longer fits the offset budget.
MIRROR_POLE_MIN = 20e3           # Hz

# The NMOS mirrors hold BP and LP above ground and carry 1.8 times their
# current at the top of the trim, at 1.7 V. They run at a quarter of the
# unit IC, which lowers their saturation voltage, on 2.5 times the gate area
# of the pole floor, which holds their offset share. Their pole falls to
# about 14 kHz, and the series resistor of intcap cancels the lag.
NMOS_MIRROR_IC   = IC_UNIT / 4
NMOS_MIRROR_AREA = 2.5           # gate area over that of the pole floor
NMOS_POLE_MIN    = 10e3          # Hz

VID_STEP     = 1e-3              # V
VID_POINTS   = 1200              # each side of zero
GM_STEP      = 1e-5              # V
NEWTON_STEPS = 100
NEWTON_CLAMP = 2.0               # UT


# ------------------------------------------------------------------------------
# Kit parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    model:     str
    n:         float
    is_square: float             # A, 2 n mu Cox UT^2
    avt:       float             # V um, continuous-model mismatch constant
    body:      float = math.nan  # gms/gm at I0, well on the source


# Each row was fitted with fit_ekv between 0.25 and 100 nA to the ngspice 45
# sweep of tests/cases/sizing/ekv_fit.spice (tt, 27 C). The sweep takes every
# stack at its sized geometry (the PMOS mirror segment at 19.11 um), so Is
# per square belongs to the whole stack and includes the loss between its
# segments. The fit leaves 1.9 to 3.4 % rms error in gm/ID over the window
# and under 1.5 % at 25 nA. The input row was taken with the well on the
# source, as M1 and M2 are drawn, and its body factor with fit_body_factor
# from the same sweep.
#
# The kit's lvt PMOS has a body factor gms/gm of only 1.28 at 1 nA to 1.22
# at 25 nA, well below the n of its gm/ID fit, which also takes up the
# moderate-inversion shape that a constant n misses. The input core is
# therefore solved with the body factor as its slope factor, because the
# diffusors load each source against gm1 in the ratio gms/gm. The fitted n
# in its place would put K 23 % low and Gm 31 % above the simulated ota.
# The core still takes M1's IC from the gm/ID fit, and with it the range at
# r = 6 (449 mVpp at IC 3.5) is about half the 839 mVpp of ota_dc at tt, so
# the ranges below and the ratio chosen from them are conservative.
KIT = {
    "input":       Device("sky130_fd_pr__pfet_01v8_lvt", 2.0960, 377.0e-9, 10.9e-3, 1.225),
    "tail":        Device("sky130_fd_pr__pfet_01v8",     2.1310, 480.0e-9,  5.9e-3),
    "nmos_mirror": Device("sky130_fd_pr__nfet_01v8_lvt", 1.4466, 724.8e-9,  5.5e-3),
    "pmos_mirror": Device("sky130_fd_pr__pfet_01v8",     2.1328, 488.5e-9,  5.9e-3),
}


def signoff_limit(name, bound):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    for spec in specs:
        if spec["name"] == name:
            return spec[bound]
    raise KeyError(f"{LIMITS.name}: no spec row {name!r}")


# ------------------------------------------------------------------------------
# EKV core
# ------------------------------------------------------------------------------

def thermal_voltage(temp=TEMP_NOMINAL):
    if not (math.isfinite(temp) and temp > -KELVIN):
        raise ValueError(f"temperature {temp} C is below absolute zero")
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def ekv_f(v):
    return np.logaddexp(0.0, 0.5 * v) ** 2


def ekv_f_slope(v):
    return np.logaddexp(0.0, 0.5 * v) * expit(0.5 * v)


def ekv_f_inverse(q):
    return 2.0 * np.log(np.expm1(np.sqrt(q)))


def pinch_off(vg, vt0, n):
    return (vg - vt0) / n


def drain_current(i_spec, vp, vs, vd):
    return i_spec * (ekv_f(vp - vs) - ekv_f(vp - vd))


def body_referred(v, v_body):
    # PMOS potentials are counted down from the n-well, so the NMOS equations
    # hold unchanged and the current comes out positive from source to drain.
    return v_body - v


# This interpolation is the one the kit was fitted with, so gm1 and every
# IC come from it. The ln^2 form of the solver gives up to 10 % more gm/ID
# in moderate inversion and is used only for the shape of the core.
def gm_over_id(ic, n, temp=TEMP_NOMINAL):
    return 1.0 / (n * thermal_voltage(temp) * (0.5 + np.sqrt(0.25 + ic)))


def fit_ekv(vgs, current, temp=TEMP_NOMINAL, window=(I0 / 100, 4 * I0)):
    # Over a window of fixed currents the best n is linear in the data for
    # every trial Is, so Is is found by a global scan and then refined. A
    # window that follows Is slides to other optima, because n and Is trade
    # off in moderate inversion.
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    ut = thermal_voltage(temp)
    gm = np.gradient(current, vgs)
    inside = (current > window[0]) & (current < window[1])
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"only {np.count_nonzero(inside)} sweep points between {window[0]:g} and {window[1]:g} A")
    ratio = gm[inside] / current[inside]

    def error(log_spec):
        a = ratio * ut * (0.5 + np.sqrt(0.25 + current[inside] / np.exp(log_spec)))
        n = a.sum() / (a * a).sum()
        return math.sqrt(np.mean((n * a - 1.0) ** 2)), n

    grid = np.log(np.geomspace(window[0] / 1e4, window[1] * 10, 801))
    k = int(np.argmin([error(x)[0] for x in grid]))
    best = minimize_scalar(lambda x: error(x)[0], method="bounded",
                           bounds=(grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)])).x
    rms, n = error(best)
    return n, math.exp(best), rms


def fit_body_factor(vgs, current, raised, lowered, step, at=I0):
    # gms/gm where the sweep crosses the current at. The raised and lowered
    # sweeps move the source by +step and -step against the held gate and well.
    vgs = np.asarray(vgs, dtype=float)
    current, raised, lowered = (np.abs(np.asarray(values, dtype=float))
                                for values in (current, raised, lowered))
    if vgs.ndim != 1 or not vgs.shape == current.shape == raised.shape == lowered.shape:
        raise ValueError("the gate sweep and the three currents must be equal vectors")
    if not all(np.all(np.isfinite(values)) for values in (vgs, current, raised, lowered)):
        raise ValueError("the sweep holds a value that is not finite")
    if not (math.isfinite(step) and step > 0.0):
        raise ValueError(f"source step {step} V must be positive")

    crossings = np.flatnonzero((current[:-1] < at) & (current[1:] >= at))
    if crossings.size != 1:
        raise ValueError(f"the sweep crosses {at:g} A {crossings.size} times, not once")
    k = crossings[0]

    ratio = (raised - lowered) / (2.0 * step) / np.gradient(current, vgs)
    share = (at - current[k]) / (current[k + 1] - current[k])
    factor = ratio[k] + share * (ratio[k + 1] - ratio[k])
    if not factor >= 1.0:
        raise ValueError(f"body factor {factor:.3f} is below 1, so the raised and lowered sweeps may be swapped")
    return float(factor)


# ------------------------------------------------------------------------------
# Input core with ideal tails
# ------------------------------------------------------------------------------

def _check_core(r, ic, n):
    r, ic, n = (np.asarray(value, dtype=float) for value in (r, ic, n))
    if not (np.all(np.isfinite(r)) and np.all(r > 0.0)):
        raise ValueError(f"diffusor ratio r = {r} must be positive")
    if not (np.all(np.isfinite(ic)) and np.all(ic > 0.0)):
        raise ValueError(f"inversion coefficient {ic} must be positive")
    if not (np.all(np.isfinite(n)) and np.all(n > 0.0)):
        raise ValueError(f"slope factor n = {n} must be positive")
    return r, ic, n


def core_currents(vid, r, ic, n, temp=TEMP_NOMINAL, dvt=(0.0, 0.0, 0.0, 0.0), tails=(1.0, 1.0)):
    # r = S1/S2. M1a and M2a sit in the n-well of S1, M1b and M2b in that of
    # S2. M2a and M2b both join S1 to S2, gated by INP and INN, and their
    # currents are counted from S1 to S2.
    r, ic, n = _check_core(r, ic, n)
    ut = thermal_voltage(temp)
    vid, r, ic = np.broadcast_arrays(np.asarray(vid, dtype=float), r, ic)
    inp, inn = 0.5 * vid / ut, -0.5 * vid / ut
    shift = [value / ut for value in dvt]

    # Currents in units of I0, potentials in UT. The source potentials take
    # in VT0. The M1 drains are saturated, which an infinite drain potential
    # expresses by dropping the reverse term.
    spec1 = 1.0 / ic
    spec2 = 1.0 / (r * ic)

    def evaluate(vs1, vs2):
        # Pinch-off voltages of M1a, M1b, M2a, M2b, each referred to its own well
        p1a = pinch_off(body_referred(inp, vs1), shift[0], n)
        p1b = pinch_off(body_referred(inn, vs2), shift[1], n)
        p2a = pinch_off(body_referred(inp, vs1), shift[2], n)
        p2b = pinch_off(body_referred(inn, vs2), shift[3], n)
        far_a = body_referred(vs2, vs1)
        far_b = body_referred(vs1, vs2)
        return (p1a, p1b, p2a, p2b, far_a, far_b,
                drain_current(spec1, p1a, 0.0, np.inf), drain_current(spec1, p1b, 0.0, np.inf),
                drain_current(spec2, p2a, 0.0, far_a), drain_current(spec2, p2b, far_b, 0.0))

    # Start from the small-signal solution
    follow = 0.5 * vid / ut * r / (r + 4.0 * n)
    vs1 = n * ekv_f_inverse(ic) + follow
    vs2 = n * ekv_f_inverse(ic) - follow

    for _ in range(NEWTON_STEPS):
        p1a, p1b, p2a, p2b, far_a, far_b, i1a, i1b, i2a, i2b = evaluate(vs1, vs2)

        # KCL at S1 and S2
        kcl1 = i1a + i2a + i2b - tails[0]
        kcl2 = i1b - i2a - i2b - tails[1]

        # A source step carries that side's well along. It moves the
        # pinch-off voltages of its own side by 1/n and the far terminal of
        # each diffusor, seen from its well, by the full step.
        g1a = spec1 * ekv_f_slope(p1a) / n
        g1b = spec1 * ekv_f_slope(p1b) / n
        near_a, drain_a = spec2 * ekv_f_slope(p2a), spec2 * ekv_f_slope(p2a - far_a)
        near_b, drain_b = spec2 * ekv_f_slope(p2b), spec2 * ekv_f_slope(p2b - far_b)
        g2_s1 = near_a / n + drain_a * (1.0 - 1.0 / n) + drain_b
        g2_s2 = -(drain_a + drain_b * (1.0 - 1.0 / n) + near_b / n)

        a11, a12 = g1a + g2_s1, g2_s2
        a21, a22 = -g2_s1, g1b - g2_s2
        det = a11 * a22 - a12 * a21
        step_1 = (-kcl1 * a22 + kcl2 * a12) / det
        step_2 = (-kcl2 * a11 + kcl1 * a21) / det

        vs1 = vs1 + np.clip(step_1, -NEWTON_CLAMP, NEWTON_CLAMP)
        vs2 = vs2 + np.clip(step_2, -NEWTON_CLAMP, NEWTON_CLAMP)

        residual = max(np.max(np.abs(kcl1)), np.max(np.abs(kcl2)))
        largest = max(np.max(np.abs(step_1)), np.max(np.abs(step_2)))
        if residual < 1e-12 and largest < 1e-9:
            break
    else:
        raise RuntimeError(f"core solution did not converge in {NEWTON_STEPS} Newton steps")

    return evaluate(vs1, vs2)[6:]


def transfer(vid, r, ic, n, temp=TEMP_NOMINAL, dvt=(0.0, 0.0, 0.0, 0.0), tails=(1.0, 1.0)):
    i1a, i1b, _, _ = core_currents(vid, r, ic, n, temp, dvt, tails)
    return i1a - i1b


def vid_sweep():
    return VID_STEP * np.arange(-VID_POINTS, VID_POINTS + 1)


def gm_curve(r, ic, n, temp=TEMP_NOMINAL, vid=None):
    # The PMOS pair makes the output fall as vid rises, so Gm is reported
    # with its sign turned.
    vid = vid_sweep() if vid is None else np.asarray(vid, dtype=float)
    rise = transfer(vid + GM_STEP, r, ic, n, temp)
    fall = transfer(vid - GM_STEP, r, ic, n, temp)
    return vid, -I0 * (rise - fall) / (2.0 * GM_STEP)


def _band_exit(distance, excess):
    outside = excess > 0.0
    if not np.all(np.any(outside, axis=-1)):
        raise ValueError("Gm stays inside the band to the end of the sweep")
    k = np.argmax(outside, axis=-1)[..., None]
    d0, d1 = np.take_along_axis(distance, k - 1, -1), np.take_along_axis(distance, k, -1)
    e0, e1 = np.take_along_axis(excess, k - 1, -1), np.take_along_axis(excess, k, -1)
    return (d0 + (d1 - d0) * -e0 / (e1 - e0))[..., 0]


def range_from_curve(vid, gm, band=BAND):
    centre = int(np.argmin(np.abs(vid)))
    excess = np.abs(gm / gm[..., centre:centre + 1] - 1.0) - band
    distance = np.broadcast_to(np.abs(vid), excess.shape)
    positive = _band_exit(distance[..., centre:], excess[..., centre:])
    negative = _band_exit(distance[..., centre::-1], excess[..., centre::-1])
    return 2.0 * np.minimum(positive, negative)


def linear_range(r, ic, n, temp=TEMP_NOMINAL):
    vid, gm = gm_curve(r, ic, n, temp)
    return float(range_from_curve(vid, gm))


def gm_peak(r, ic, n, temp=TEMP_NOMINAL):
    vid, gm = gm_curve(r, ic, n, temp)
    return float(np.max(gm / gm[VID_POINTS]) - 1.0)


# ------------------------------------------------------------------------------
# Degeneration factor K = gm1 / Gm
# ------------------------------------------------------------------------------

def k_closed_form(r, ic):
    # The reference paper's expression, which takes M2 biased at M1's current
    # with r = S1/S2. The diffusors here idle at balance, so k_solver, not
    # this, gives K for the drawn core.
    r, ic, _ = _check_core(r, ic, 1.0)
    return 2.0 + (0.5 + np.sqrt(0.25 + r * ic)) / (0.5 + np.sqrt(0.25 + ic))


def k_small_signal(r, n):
    # Each diffusor is a conductance gms1 / r between the sources, and M1,
    # in the well of its own source, loads S1 with gm1 = gms1 / n.
    r, _, n = _check_core(r, 1.0, n)
    return 1.0 + r / (4.0 * n)


def k_solver(r, ic, n, temp=TEMP_NOMINAL):
    r, ic, n = _check_core(r, ic, n)
    gm1 = I0 * ekv_f_slope(ekv_f_inverse(ic)) / (ic * n * thermal_voltage(temp))
    _, gm0 = gm_curve(r, ic, n, temp, vid=np.zeros(1))
    return float(gm1 / gm0[0])


def offset_attenuation(r, ic, n, temp=TEMP_NOMINAL, dvt=(0.0, 0.0, 0.0, 0.0), tails=(1.0, 1.0)):
    # Input offset in units of Gm/I0 for a tail mismatch, or in volts of input
    # per volt of threshold mismatch.
    vid = np.zeros(1)
    for _ in range(4):
        _, gm = gm_curve(r, ic, n, temp, vid=vid)
        vid = vid + I0 * transfer(vid, r, ic, n, temp, dvt, tails) / gm
    offset = float(vid[0])
    if dvt != (0.0, 0.0, 0.0, 0.0):
        return offset / sum(dvt)
    return offset * float(gm[0]) / (I0 * (tails[0] - tails[1]))


# ------------------------------------------------------------------------------
# Choice of diffusor ratio
# ------------------------------------------------------------------------------

def choose_r(candidates, n, temp=TEMP_NOMINAL):
    # Widest smallest range over the IC span, with the Gm peak at the nominal
    # IC held under PEAK_MAX
    candidates = np.asarray(candidates, dtype=float)
    vid = vid_sweep()
    _, gm = gm_curve(candidates[:, None, None], np.array(IC_SPAN)[None, :, None], n, temp, vid)
    ranges = range_from_curve(vid, gm)
    smallest = ranges.min(axis=1)
    nominal = gm[:, IC_SPAN.index(IC_INPUT)]
    peaks = np.max(nominal / nominal[:, VID_POINTS:VID_POINTS + 1], axis=-1) - 1.0

    allowed = peaks <= PEAK_MAX
    if not np.any(allowed):
        raise ValueError(f"every candidate r peaks above {100 * PEAK_MAX:g} %")
    pick = int(np.argmax(np.where(allowed, smallest, -np.inf)))
    return candidates[pick], smallest, peaks


# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    name:     str
    device:   Device
    width:    float              # um
    segment:  float              # um
    segments: int
    current:  float              # A

    @property
    def length(self):
        return self.segment * self.segments

    @property
    def area(self):
        return self.width * self.length

    @property
    def aspect(self):
        return self.width / self.length

    @property
    def ic(self):
        return self.current / (self.device.is_square * self.aspect)

    def gm(self, temp=TEMP_NOMINAL):
        return self.current * gm_over_id(self.ic, self.device.n, temp)


def _up(value):
    return GRID * math.ceil(value / GRID - 1e-9)


def _down(value):
    return GRID * math.floor(value / GRID + 1e-9)


def stack_for(name, device, current, aspect, width, units=1, rounding=_up, segments=None):
    # One unit of a series stack of equal segments
    unit_length = width / aspect / units
    if segments is None:
        segments = math.ceil(unit_length / SEGMENT_MAX - 1e-9)
    if unit_length / segments > SEGMENT_MAX + GRID:
        raise ValueError(f"{name}: {segments} segments of {unit_length / segments:.2f} um exceed {SEGMENT_MAX} um")
    return Stack(name, device, width, rounding(unit_length / segments), segments, current)


def series(unit, units, name, current):
    return Stack(name, unit.device, unit.width, unit.segment, unit.segments * units, current)


def mirror_pole(diode, output, temp=TEMP_NOMINAL):
    cgg = CGG_FRACTION * COX * (diode.area + output.area)
    return diode.gm(temp) / (2.0 * math.pi * cgg)


def mirror_unit(name, device, current, temp=TEMP_NOMINAL, ic=IC_UNIT, area=1.0):
    # The unit at IC ic whose gate area is area times that of the largest
    # mirror at IC_UNIT that keeps its pole at the floor
    aspect = current / (ic * device.is_square)
    gm = current * gm_over_id(IC_UNIT, device.n, temp)
    gate_area = area * gm / (2.0 * math.pi * MIRROR_POLE_MIN * CGG_FRACTION * COX)
    diode_area = gate_area * MIRROR_DIODE_UNITS / (MIRROR_DIODE_UNITS + MIRROR_OUTPUT_UNITS)
    width = max(WIDTH_MIN, _down(math.sqrt(diode_area * aspect)))
    return stack_for(name, device, current, aspect, width, MIRROR_DIODE_UNITS, _down)


@dataclass(frozen=True)
class Design:
    r:          float            # drawn
    chosen:     float            # choose_r
    ranges:     np.ndarray
    peaks:      np.ndarray
    candidates: np.ndarray
    stacks:     dict
    temp:       float

    @property
    def body(self):
        return self.stacks["M1"].device.body

    @property
    def gm1(self):
        return self.stacks["M1"].gm(self.temp)

    def gm_at(self, r):
        return self.gm1 / k_small_signal(r, self.body) * MIRROR_OUTPUT_UNITS / MIRROR_DIODE_UNITS

    @property
    def gm_core(self):
        return self.gm1 / k_small_signal(self.r, self.body)

    @property
    def gm(self):
        return self.gm_at(self.r)


@functools.lru_cache(maxsize=None)
def design(temp=TEMP_NOMINAL):
    lvt = KIT["input"]

    # Input pair: the longest even stack, as wide as the offset area needs
    length = INPUT_SEGMENTS * SEGMENT_MAX
    m1 = Stack("M1", lvt, _up(AREA_PAIR_MIN / length), SEGMENT_MAX, INPUT_SEGMENTS, I0)
    if not 3.0 <= m1.ic <= 4.0:
        raise ValueError(f"M1 at IC {m1.ic:.2f}, outside 3 to 4")

    # M2 in unit pairs of M1 segments at a fraction of M1's width
    pairs = np.arange(1, 13)
    candidates = 2 * pairs / (DIFFUSOR_WIDTH_FRACTION * INPUT_SEGMENTS)
    chosen, ranges, peaks = choose_r(candidates, lvt.body, temp)
    m2 = Stack("M2", lvt, _up(DIFFUSOR_WIDTH_FRACTION * m1.width), m1.segment, DIFFUSOR_SEGMENTS_DRAWN, 0.0)
    r = m1.aspect / m2.aspect

    # Tail units take the input pair's area, which keeps their offset share under M1's
    aspect = I0 / (IC_UNIT * KIT["tail"].is_square)
    tail = stack_for("tail unit", KIT["tail"], I0, aspect, _up(math.sqrt(AREA_PAIR_MIN * aspect)))

    # The tails are then widened, which halves their IC and lowers their
    # saturation voltage. At 1.7 V and 0 C the rising edge of the linear range
    # is where the tail leaves saturation, so this widens the range there.
    tail = Stack(tail.name, tail.device, TAIL_WIDENING * tail.width, tail.segment, tail.segments, I0)

    # Mirrors
    output_current = I0 * MIRROR_OUTPUT_UNITS / MIRROR_DIODE_UNITS
    nmos_unit = mirror_unit("NMOS mirror unit", KIT["nmos_mirror"], I0, temp,
                            NMOS_MIRROR_IC, NMOS_MIRROR_AREA)
    pmos_unit = mirror_unit("PMOS mirror unit", KIT["pmos_mirror"], output_current, temp)

    stacks = {
        "M1": m1,
        "M2": m2,
        "tail": tail,
        "nmos_unit": nmos_unit,
        "nmos_diode": series(nmos_unit, MIRROR_DIODE_UNITS, "NMOS diode", I0),
        "nmos_output": series(nmos_unit, MIRROR_OUTPUT_UNITS, "NMOS output", output_current),
        "pmos_unit": pmos_unit,
        "pmos_diode": series(pmos_unit, MIRROR_DIODE_UNITS, "PMOS diode", output_current),
        "pmos_output": series(pmos_unit, MIRROR_DIODE_UNITS, "PMOS output", output_current),
    }
    return Design(float(r), float(chosen), ranges, peaks, candidates, stacks, temp)


def predicted_gm():
    return design().gm


# ------------------------------------------------------------------------------
# Offset budget
# ------------------------------------------------------------------------------

def pair_sigma(device, area_a, area_b=None):
    area_b = area_a if area_b is None else area_b
    return device.avt * math.sqrt(1.0 / area_a + 1.0 / area_b)


def offset_budget(plan):
    s = plan.stacks
    n = plan.body
    temp = plan.temp
    vt_step = 1e-3
    current_step = 0.01

    # Solver attenuation from each mismatch to the input
    through_m1 = offset_attenuation(plan.r, s["M1"].ic, n, temp, dvt=(vt_step, 0.0, 0.0, 0.0))
    through_m2 = offset_attenuation(plan.r, s["M1"].ic, n, temp, dvt=(0.0, 0.0, vt_step, 0.0))
    through_tail = offset_attenuation(plan.r, s["M1"].ic, n, temp,
                                      tails=(1.0 + current_step / 2, 1.0 - current_step / 2))

    def mirror(diode, output):
        return gm_over_id(diode.ic, diode.device.n, temp) * \
            pair_sigma(diode.device, diode.area, output.area) * I0 / plan.gm_core

    rows = [
        ("M1 pair", through_m1, abs(through_m1) * pair_sigma(s["M1"].device, s["M1"].area)),
        ("M2 pair", through_m2, abs(through_m2) * pair_sigma(s["M2"].device, s["M2"].area)),
        ("tail pair", through_tail,
         abs(through_tail) * gm_over_id(s["tail"].ic, s["tail"].device.n, temp)
         * pair_sigma(s["tail"].device, s["tail"].area) * I0 / plan.gm_core),
        ("NMOS mirror A", 1.0, mirror(s["nmos_diode"], s["nmos_output"])),
        ("NMOS mirror B", 1.0, mirror(s["nmos_diode"], s["nmos_output"])),
        ("PMOS mirror", 1.0, mirror(s["pmos_diode"], s["pmos_output"])),
    ]
    total = math.sqrt(sum(sigma ** 2 for _, _, sigma in rows))
    return rows, total


# ------------------------------------------------------------------------------
# Design summary
# ------------------------------------------------------------------------------

def _title(text):
    print()
    print("-" * 78)
    print(text)
    print("-" * 78)


def _table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    for number, row in enumerate(cells):
        print("  ".join(cell.ljust(widths[k]) if k == 0 else cell.rjust(widths[k])
                        for k, cell in enumerate(row)))
        if number == 0:
            print("  ".join("-" * width for width in widths))


def summary():
    plan = design()
    s = plan.stacks
    lvt = KIT["input"]
    ut = thermal_voltage(plan.temp)
    range_min = signoff_limit("gm_linear_range", "min") * 1e-3
    offset_max = signoff_limit("ota_offset", "max")

    _title("Kit EKV parameters at tt, 27 C")
    _table(["stack", "model", "n", "Is/sq (nA)", "Avt (mV um)", "gms/gm"],
           [[key, d.model.removeprefix("sky130_fd_pr__"), f"{d.n:.3f}", f"{d.is_square * 1e9:.1f}",
             f"{d.avt * 1e3:.1f}", "" if math.isnan(d.body) else f"{d.body:.3f}"] for key, d in KIT.items()])

    _title("Diffusor ratio S1/S2")
    shown = sorted({int(np.argmin(np.abs(plan.candidates - r)))
                    for r in (3.0, 5.0, plan.r, plan.chosen, plan.chosen + 1.0)})
    _table(["r", "smallest range (mVpp)", f"peak at IC {IC_INPUT} (%)", "K = 1 + r/(4 nb)",
            f"Gm at IC {IC_INPUT} (nS)"],
           [[f"{plan.candidates[k]:.2f}", f"{plan.ranges[k] * 1e3:.1f}", f"{plan.peaks[k] * 100:.2f}",
             f"{k_small_signal(plan.candidates[k], plan.body):.3f}",
             f"{I0 * gm_over_id(IC_INPUT, lvt.n) / k_small_signal(plan.candidates[k], plan.body) * 1e9:.1f}"]
            for k in shown])
    print(f"nb = gms/gm = {plan.body:.3f}, smallest range over IC {IC_SPAN[0]} to {IC_SPAN[-1]}")

    print()
    side = [int(np.argmin(np.abs(plan.candidates - r))) for r in (plan.chosen, plan.r)]
    _table(["diffusor", "chosen", "drawn"], [
        ["r = S1/S2"] + [f"{plan.candidates[k]:.2f}" for k in side],
        ["M2 segments"] + [str(round(r * DIFFUSOR_WIDTH_FRACTION * INPUT_SEGMENTS)) for r in (plan.chosen, plan.r)],
        ["smallest range (mVpp)"] + [f"{plan.ranges[k] * 1e3:.1f}" for k in side],
        [f"peak at IC {IC_INPUT} (%)"] + [f"{plan.peaks[k] * 100:.2f}" for k in side],
        ["K"] + [f"{k_small_signal(r, plan.body):.3f}" for r in (plan.chosen, plan.r)],
        ["tail share r/(r + 4 nb)"] + [f"{r / (r + 4.0 * plan.body):.3f}" for r in (plan.chosen, plan.r)],
        ["Gm (nS)"] + [f"{plan.gm_at(r) * 1e9:.2f}" for r in (plan.chosen, plan.r)],
    ])
    print(f"drawn M2 of {s['M2'].segments} segments at {s['M2'].width:.2f} um "
          f"against M1 of {s['M1'].segments} at {s['M1'].width:.2f} um")

    _title("Degeneration factor K = gm1 / Gm, drawn r")
    _table(["IC of M1", "K solver", "K = 1 + r/(4 nb)", "paper's closed form", "Gm (nS)"],
           [[f"{ic:.1f}", f"{k_solver(plan.r, ic, plan.body):.3f}", f"{k_small_signal(plan.r, plan.body):.3f}",
             f"{k_closed_form(plan.r, ic):.3f}",
             f"{I0 * gm_over_id(ic, lvt.n) / k_small_signal(plan.r, plan.body) * 1e9:.1f}"] for ic in IC_SPAN])

    _title("Linearity of the input core, drawn r")
    _table(["IC of M1", "range (mVpp)", "Gm peak (%)"],
           [[f"{ic:.1f}", f"{linear_range(plan.r, ic, plan.body) * 1e3:.1f}",
             f"{gm_peak(plan.r, ic, plan.body) * 100:.2f}"] for ic in IC_SPAN])
    print(f"signoff minimum range {range_min * 1e3:.0f} mVpp")

    _title("Device sizes")
    rows = []
    for key in ("M1", "M2", "tail", "nmos_unit", "nmos_diode", "nmos_output",
                "pmos_unit", "pmos_diode", "pmos_output"):
        d = s[key]
        ic = "" if d.current == 0.0 or key.endswith("_unit") else f"{d.ic:.2f}"
        rows.append([d.name, d.device.model.removeprefix("sky130_fd_pr__"), f"{d.width:.2f}",
                     f"{d.segment:.2f}", d.segments, f"{d.length:.2f}", f"{d.area:.1f}", ic])
    _table(["stack", "model", "W (um)", "L seg (um)", "segments", "L (um)", "W*L (um2)", "IC"], rows)
    print(f"bias diode = {BIAS_DIODE_UNITS} tail units in parallel, each tail 1 unit; "
          f"mirrors {MIRROR_DIODE_UNITS}:{MIRROR_OUTPUT_UNITS} units in series")

    _title("Predicted transconductance at tt, 27 C, drawn r")
    _table(["quantity", "value"], [
        ["UT (mV)", f"{ut * 1e3:.3f}"],
        ["IC of M1", f"{s['M1'].ic:.3f}"],
        ["gm1 (nS)", f"{plan.gm1 * 1e9:.1f}"],
        ["K = 1 + r/(4 nb)", f"{k_small_signal(plan.r, plan.body):.3f}"],
        ["mirror gain", f"{MIRROR_OUTPUT_UNITS / MIRROR_DIODE_UNITS:.3f}"],
        ["Gm (nS)", f"{plan.gm * 1e9:.2f}"],
        ["error against 75 nS (%)", f"{(plan.gm / GM_TARGET - 1) * 100:+.2f}"],
    ])

    _title("Offset budget, input referred, drawn r")
    rows, total = offset_budget(plan)
    _table(["source", "attenuation", "sigma (mV)"],
           [[name, f"{abs(gain):.3f}", f"{sigma * 1e3:.2f}"] for name, gain, sigma in rows]
           + [["RSS total", "", f"{total * 1e3:.2f}"], ["3 sigma", "", f"{3 * total * 1e3:.2f}"],
              ["signoff limit", "", f"{offset_max:.1f}"]])

    _title("Mirror poles")
    rows = []
    for label, diode, output in (("NMOS mirror", s["nmos_diode"], s["nmos_output"]),
                                 ("PMOS mirror", s["pmos_diode"], s["pmos_output"])):
        pole = mirror_pole(diode, output)
        cgg = CGG_FRACTION * COX * (diode.area + output.area)
        rows.append([label, f"{diode.gm() * 1e9:.1f}", f"{cgg * 1e15:.0f}", f"{pole * 1e-3:.1f}",
                     f"{math.degrees(math.atan(F_CENTRE / pole)):.2f}"])
    _table(["mirror", "gm (nS)", "Cgg (fF)", "pole (kHz)", "phase at f0 (deg)"], rows)


if __name__ == "__main__":
    summary()
